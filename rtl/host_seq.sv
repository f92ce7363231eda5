// Host training and power sequencer with its registers

module host_seq (
  input  logic         clk,
  input  logic         rst_n,

  input  logic         psel,
  input  logic         penable,
  input  logic         pwrite,
  input  logic [5:0]   paddr,
  input  logic [7:0]   pwdata,
  output logic [31:0]  prdata,

  input  logic         idle_req,
  input  logic         wake_req,

  input  logic [8:0]   tap,
  input  logic [7:0]   edges_gray,
  input  logic         locked,
  input  logic         misaligned,
  input  logic         fifo_valid,
  input  logic [127:0] fifo_data,

  output logic [2:0]   sb_cmd,
  output logic         rx_en,
  output logic [1:0]   hys,
  output logic [62:0]  trim,
  output logic [55:0]  deskew,
  output logic [6:0]   strobe,
  output logic         open,
  output logic         close_late,
  output logic         align,
  output logic         rd_valid,
  output logic [127:0] rd_data,
  output logic         trained
);

  // Sideband commands
  localparam logic [2:0] CMD_ON    = 3'd1;
  localparam logic [2:0] CMD_BURST = 3'd2;
  localparam logic [2:0] CMD_PRBS  = 3'd3;
  localparam logic [2:0] CMD_DATA  = 3'd4;
  localparam logic [2:0] CMD_IDLE  = 3'd5;

  // Phase budgets in word clocks of 2 ns
  localparam int TRIM_CLOCKS     = 1000;
  localparam int GATE_CLOCKS     = 1000;
  localparam int DESKEW_CLOCKS   = 2500;
  localparam int TRAIN_CLOCKS    = 10000;
  localparam int WAKE_TIMEOUT    = 40;
  localparam int IDLE_TIMEOUT    = 64;

  // A burst strobes for 112 UI. Counts of 13 to 21 gated ck2 edges, after the two lost to
  // the reset synchronizer, put the gate opening 20 to 54 UI into the 64 UI preamble, so the
  // gate opened after 16 UI of full toggles and the deserializer runs before the sync word.
  localparam int GATE_TRIAL      = 20;
  localparam int GATE_COUNT_MIN  = 13;
  localparam int GATE_COUNT_MAX  = 21;

  // Sweep slot of one deskew code: the data path and FIFO settle, then eight words are checked
  localparam int SLOT_SETTLE     = 8;
  localparam int SLOT_CLOCKS     = 16;

  // Words between a data command and its first payload word, four of preamble and the sync word
  localparam int LEAD_WORDS      = 5;

  typedef enum logic [3:0] {
    START, SETTLE, TRIM, GATE, DESKEW, CLOSE, LINK, ACTIVE, DRAIN, IDLE, WAKE, HALT
  } state_t;

  state_t       state;
  logic [15:0]  timer;
  logic [15:0]  phase_timer;
  logic [15:0]  train_timer;
  logic [15:0]  now;
  logic [15:0]  data_sent;
  logic [15:0]  expected;
  logic [15:0]  delivered;
  logic         retried;
  logic         training;

  // Registers
  logic         trim_invert;
  logic         check_enable;
  logic [7:0]   settle_clocks;
  logic [3:0]   gate_setting;
  logic [6:0]   min_run;
  logic [62:0]  trim_code;
  logic [8:0]   trim_flags;
  logic [7:0]   deskew_flags;
  logic         strobe_timeout;
  logic         wake_retry;
  logic         wake_failed;
  logic         idle_timeout;
  logic         training_timeout;
  logic         align_error;
  logic [15:0]  train_clocks;
  logic [7:0]   wake_clocks;
  logic [7:0]   wake_count;
  logic [15:0]  errors [8];

  // Requests from the register port
  logic         train_write;
  logic         idle_write;
  logic         wake_write;

  // Synchronized status of the divided strobe domain
  logic [7:0]   edges_meta;
  logic [7:0]   edges_sync;
  logic [7:0]   edges;
  logic [1:0]   locked_meta;
  logic         locked_sync;
  logic         misaligned_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {edges_sync, edges_meta} <= '0;
      {locked_sync, misaligned_sync, locked_meta} <= '0;
    end else begin
      {edges_sync, edges_meta} <= {edges_meta, edges_gray};
      {locked_sync, misaligned_sync} <= locked_meta;
      locked_meta <= {locked, misaligned};
    end
  end

  // Convert the edge count from Gray code
  function automatic logic [7:0] from_gray(input logic [7:0] gray);
    logic [7:0] value;
    value[7] = gray[7];
    for (int k = 6; k >= 0; k--) value[k] = value[k + 1] ^ gray[k];
    return value;
  endfunction

  assign edges = from_gray(edges_sync);

  // Offset trim
  logic        trim_start;
  logic        trim_stop;
  logic        trim_busy;
  logic [62:0] trim_search;
  logic [8:0]  trim_found_flags;

  host_trim u_trim (
    .clk    (clk),
    .rst_n  (rst_n),
    .start  (trim_start),
    .stop   (trim_stop),
    .invert (trim_invert),
    .tap    (tap),
    .busy   (trim_busy),
    .code   (trim_search),
    .flag   (trim_found_flags)
  );

  assign trim = trim_busy ? trim_search : trim_code;

  // PRBS7 checkers on the words leaving the FIFO
  logic [4:0] word_errors [8];

  for (genvar lane = 0; lane < 8; lane++) begin : gen_check
    prbs7_check u_check (
      .clk    (clk),
      .rst_n  (rst_n),
      .valid  (fifo_valid),
      .word   (fifo_data[16*lane +: 16]),
      .errors (word_errors[lane])
    );
  end

  // Deskew sweep
  logic [6:0]  sweep_code;
  logic        sweep_clear;
  logic        sweep_judge;
  logic [3:0]  window_words;
  logic [7:0]  window_fail;
  logic        check_valid;
  logic [7:0]  run_found;
  logic [6:0]  run_centre [8];
  logic [6:0]  strobe_code;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) check_valid <= 1'b0;
    else        check_valid <= fifo_valid;
  end

  for (genvar lane = 0; lane < 8; lane++) begin : gen_run
    deskew_run u_run (
      .clk        (clk),
      .rst_n      (rst_n),
      .clear      (sweep_clear),
      .judge      (sweep_judge),
      .code       (sweep_code),
      .pass       (!window_fail[lane] && window_words == 4'd8),
      .min_length (min_run),
      .target     (strobe_code),
      .found      (run_found[lane]),
      .centre     (run_centre[lane])
    );
  end

  // Gate search
  logic [3:0] gate_try;
  logic       gate_in_run;
  logic [3:0] gate_first;
  logic       gate_pass;

  assign gate_pass = edges >= 8'(GATE_COUNT_MIN) && edges <= 8'(GATE_COUNT_MAX);

  // Register port
  logic [6:0]  deskew_code [8];
  logic [1:0]  hys_code;
  logic        write_access;
  logic [5:0]  index;
  logic [2:0]  slot;
  logic [3:0]  trim_slot;

  assign write_access = psel && penable && pwrite;
  assign index        = paddr;
  assign slot         = paddr[2:0];
  assign trim_slot    = paddr[3:0];

  always_comb begin
    prdata = '0;
    case (index)
      6'h00: prdata = {27'd0, check_enable, trim_invert, 3'd0};
      6'h01: prdata = {20'd0, align_error, training_timeout, idle_timeout, wake_failed, wake_retry,
                       strobe_timeout, (state == ACTIVE), trained, state};
      6'h02: prdata = {23'd0, trim_flags};
      6'h03: prdata = {24'd0, deskew_flags};
      6'h04: prdata = {30'd0, hys_code};
      6'h05: prdata = {24'd0, settle_clocks};
      6'h06: prdata = {28'd0, gate_setting};
      6'h07: prdata = {25'd0, strobe_code};
      6'h08: prdata = {16'd0, train_clocks};
      6'h09: prdata = {24'd0, wake_clocks};
      6'h0a: prdata = {25'd0, min_run};
      default: begin
        if (index >= 6'h10 && index <= 6'h18) prdata = {25'd0, trim_code[7*trim_slot +: 7]};
        if (index >= 6'h20 && index <= 6'h27) prdata = {25'd0, deskew_code[slot]};
        if (index >= 6'h30 && index <= 6'h37) prdata = {16'd0, errors[slot]};
      end
    endcase
  end

  assign train_write = write_access && index == 6'h00 && pwdata[0];
  assign idle_write  = write_access && index == 6'h00 && pwdata[1];
  assign wake_write  = write_access && index == 6'h00 && pwdata[2];

  always_comb begin
    for (int lane = 0; lane < 8; lane++) deskew[7*lane +: 7] = deskew_code[lane];
  end
  assign strobe = strobe_code;
  assign hys    = hys_code;

  // Deliver words only while the link is up
  assign rd_valid = fifo_valid && (state == ACTIVE || state == DRAIN && delivered < expected);
  assign rd_data  = fifo_data;

  // Sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state            <= START;
      timer            <= '0;
      phase_timer      <= '0;
      train_timer      <= '0;
      now              <= '0;
      data_sent        <= '0;
      expected         <= '0;
      delivered        <= '0;
      retried          <= 1'b0;
      training         <= 1'b0;
      sb_cmd           <= '0;
      rx_en            <= 1'b0;
      open             <= 1'b0;
      close_late       <= 1'b0;
      align            <= 1'b0;
      trained          <= 1'b0;
      trim_start       <= 1'b0;
      trim_stop        <= 1'b0;
      trim_invert      <= 1'b0;
      check_enable     <= 1'b0;
      settle_clocks    <= 8'd10;
      gate_setting     <= 4'd4;
      min_run          <= 7'd8;
      hys_code         <= 2'd3;
      strobe_code      <= 7'd31;
      trim_code        <= {9{7'd64}};
      trim_flags       <= '0;
      deskew_flags     <= '0;
      strobe_timeout   <= 1'b0;
      wake_retry       <= 1'b0;
      wake_failed      <= 1'b0;
      idle_timeout     <= 1'b0;
      training_timeout <= 1'b0;
      align_error      <= 1'b0;
      train_clocks     <= '0;
      wake_clocks      <= '0;
      wake_count       <= '0;
      gate_try         <= '0;
      gate_in_run      <= 1'b0;
      gate_first       <= '0;
      sweep_code       <= '0;
      sweep_clear      <= 1'b0;
      sweep_judge      <= 1'b0;
      window_words     <= '0;
      window_fail      <= '0;
      for (int lane = 0; lane < 8; lane++) begin
        deskew_code[lane] <= 7'd64;
        errors[lane]      <= '0;
      end
    end else begin
      sb_cmd      <= '0;
      trim_start  <= 1'b0;
      trim_stop   <= 1'b0;
      sweep_clear <= 1'b0;
      sweep_judge <= 1'b0;
      close_late  <= open;
      now         <= now + 16'd1;
      timer       <= timer + 16'd1;
      phase_timer <= phase_timer + 16'd1;
      if (wake_count != 8'hff) wake_count <= wake_count + 8'd1;

      // Count errors, a register write clearing them takes precedence
      if (check_valid && check_enable && state == ACTIVE) begin
        for (int lane = 0; lane < 8; lane++) begin
          if (errors[lane] <= 16'hffff - 16'(word_errors[lane])) errors[lane] <= errors[lane] + 16'(word_errors[lane]);
          else                                                    errors[lane] <= 16'hffff;
        end
      end

      // Register writes
      if (write_access) begin
        case (index)
          6'h00: {check_enable, trim_invert} <= pwdata[4:3];
          6'h04: hys_code      <= pwdata[1:0];
          6'h05: settle_clocks <= pwdata[7:0];
          6'h06: gate_setting  <= pwdata[3:0];
          6'h07: strobe_code   <= pwdata[6:0];
          6'h0a: min_run       <= pwdata[6:0];
          default: begin
            if (index >= 6'h10 && index <= 6'h18) trim_code[7*trim_slot +: 7] <= pwdata[6:0];
            if (index >= 6'h20 && index <= 6'h27) deskew_code[slot] <= pwdata[6:0];
            if (index >= 6'h30 && index <= 6'h37) errors[slot] <= '0;
          end
        endcase
      end

      // Bound the whole training
      if (training) begin
        train_timer <= train_timer + 16'd1;
        if (train_timer == 16'(TRAIN_CLOCKS)) begin
          training         <= 1'b0;
          training_timeout <= 1'b1;
          train_clocks     <= train_timer;
          trim_stop        <= trim_busy;
          open             <= 1'b0;
          state            <= HALT;
        end
      end

      case (state)
        START: begin
          training    <= 1'b1;
          train_timer <= '0;
          state       <= SETTLE;
          timer       <= '0;
        end

        // Turn the bias on and let the receivers settle
        SETTLE: begin
          rx_en   <= 1'b1;
          trained <= 1'b0;
          if (timer == 16'd0) sb_cmd <= CMD_ON;
          if (timer == 16'(settle_clocks)) begin
            trim_start  <= 1'b1;
            state       <= TRIM;
            phase_timer <= '0;
          end
        end

        // Trim all nine receivers at once
        TRIM: begin
          if (phase_timer == 16'(TRIM_CLOCKS)) trim_stop <= trim_busy;
          if (phase_timer > 16'd1 && !trim_busy) begin
            trim_code   <= trim_search;
            trim_flags  <= trim_found_flags;
            state       <= GATE;
            timer       <= '0;
            phase_timer <= '0;
            gate_try    <= '0;
            gate_in_run <= 1'b0;
          end
        end

        // Open the gate one word clock later on every burst until a passing run ends
        GATE: begin
          if (phase_timer >= 16'(GATE_CLOCKS)) begin
            open           <= 1'b0;
            strobe_timeout <= 1'b1;
            training       <= 1'b0;
            train_clocks   <= train_timer;
            state          <= HALT;
          end else begin
            if (timer == 16'd0) sb_cmd <= CMD_BURST;
            if (timer == 16'(gate_try)) open <= 1'b1;
            if (timer == 16'(GATE_TRIAL)) begin
              open <= 1'b0;
              if (gate_pass && !gate_in_run) begin
                gate_in_run <= 1'b1;
                gate_first  <= gate_try;
              end
              if (gate_pass && gate_try == 4'd15 || !gate_pass && gate_in_run) begin
                gate_setting <= 4'((5'(gate_in_run ? gate_first : gate_try)
                                    + 5'(gate_pass ? gate_try : gate_try - 4'd1) + 5'd1) >> 1);
                state        <= DESKEW;
                phase_timer  <= '0;
              end
            end
            if (timer == 16'(GATE_TRIAL + 2)) begin
              timer    <= '0;
              gate_try <= gate_try + 4'd1;
            end
          end
        end

        // Sweep every bit's deskew code together on the PRBS7 stream
        DESKEW: begin
          if (phase_timer == 16'd2) begin
            sb_cmd <= CMD_PRBS;
            timer  <= '0;
          end
          if (phase_timer > 16'd2 && timer == 16'(gate_setting)) open <= 1'b1;
          if (phase_timer == 16'd48) begin
            sweep_code  <= '0;
            sweep_clear <= 1'b1;
            timer       <= '0;
            for (int lane = 0; lane < 8; lane++) deskew_code[lane] <= 7'd0;
          end
          if (phase_timer > 16'd48) begin
            if (timer == 16'(SLOT_SETTLE)) begin
              window_words <= '0;
              window_fail  <= '0;
            end else if (timer > 16'(SLOT_SETTLE) && check_valid) begin
              if (window_words != 4'hf) window_words <= window_words + 4'd1;
              for (int lane = 0; lane < 8; lane++) if (word_errors[lane] != 5'd0) window_fail[lane] <= 1'b1;
            end
            if (timer == 16'(SLOT_CLOCKS)) sweep_judge <= 1'b1;
            if (timer == 16'(SLOT_CLOCKS + 1)) begin
              timer <= '0;
              if (sweep_code == 7'd127) begin
                for (int lane = 0; lane < 8; lane++) deskew_code[lane] <= run_centre[lane];
                deskew_flags <= ~run_found;
                open         <= 1'b0;
                retried      <= 1'b0;
                state        <= CLOSE;
              end else begin
                sweep_code <= sweep_code + 7'd1;
                for (int lane = 0; lane < 8; lane++) deskew_code[lane] <= sweep_code + 7'd1;
              end
            end
          end
          if (phase_timer == 16'(DESKEW_CLOCKS)) begin
            for (int lane = 0; lane < 8; lane++) deskew_code[lane] <= run_centre[lane];
            deskew_flags <= ~run_found;
            open         <= 1'b0;
            retried      <= 1'b0;
            timer        <= '0;
            state        <= CLOSE;
          end
        end

        // Keep the gate closed for a few clocks before the next burst
        CLOSE: begin
          open <= 1'b0;
          if (timer == 16'd3) begin
            state <= LINK;
            timer <= '0;
          end
        end

        // Send the preamble and sync word, open the gate at its trained time and wait for lock
        LINK: begin
          align <= 1'b1;
          if (timer == 16'd0) begin
            sb_cmd    <= CMD_DATA;
            data_sent <= now;
            delivered <= '0;
          end
          if (timer == 16'(gate_setting)) open <= 1'b1;
          if (locked_sync && open) begin
            state <= ACTIVE;
            if (training) begin
              training     <= 1'b0;
              train_clocks <= train_timer;
            end else begin
              wake_clocks <= wake_count;
            end
            trained <= 1'b1;
          end else if (timer == 16'(WAKE_TIMEOUT) || misaligned_sync && open) begin
            open        <= 1'b0;
            align_error <= align_error | misaligned_sync;
            timer       <= '0;
            if (retried) begin
              wake_failed <= 1'b1;
              training    <= 1'b0;
              state       <= HALT;
            end else begin
              retried    <= 1'b1;
              wake_retry <= 1'b1;
              state      <= CLOSE;
            end
          end
        end

        // Deliver words until idle is requested
        ACTIVE: begin
          if (rd_valid) delivered <= delivered + 16'd1;
          if (idle_req || idle_write) begin
            sb_cmd   <= CMD_IDLE;
            expected <= now - data_sent - 16'(LEAD_WORDS);
            state    <= DRAIN;
            timer    <= '0;
          end
        end

        // Deliver the words sent before idle, then close the gate at a word boundary
        DRAIN: begin
          if (rd_valid) delivered <= delivered + 16'd1;
          if (delivered == expected || timer == 16'(IDLE_TIMEOUT)) begin
            idle_timeout <= idle_timeout | delivered != expected;
            open         <= 1'b0;
            align        <= 1'b0;
            rx_en        <= 1'b0;
            state        <= IDLE;
          end
        end

        IDLE: begin
          if (wake_req || wake_write) begin
            rx_en      <= 1'b1;
            sb_cmd     <= CMD_ON;
            state      <= WAKE;
            timer      <= '0;
            wake_count <= '0;
          end
        end

        // Let the bias settle before the preamble
        WAKE: begin
          if (timer == 16'(settle_clocks)) begin
            retried <= 1'b0;
            state   <= LINK;
            timer   <= '0;
          end
        end

        default: ;
      endcase

      // Retrain on request, abandoning any training under way
      if (train_write) begin
        open        <= 1'b0;
        align       <= 1'b0;
        trained     <= 1'b0;
        training    <= 1'b1;
        train_timer <= '0;
        state       <= SETTLE;
        timer       <= '0;
        {strobe_timeout, wake_retry, wake_failed, idle_timeout, training_timeout, align_error} <= '0;
      end
    end
  end

endmodule
