// Host deserializer and word aligner

module host_capture (
  input  logic         ck2,
  input  logic         open,
  input  logic         align,
  input  logic [7:0]   r0,
  input  logic [7:0]   r1,
  input  logic [7:0]   f0,
  input  logic [7:0]   f1,
  output logic         write,
  output logic [127:0] write_data,
  output logic [7:0]   edges_gray,
  output logic         locked,
  output logic         misaligned,
  output logic         running
);

  localparam logic [15:0] SYNC_WORD = 16'hf0b4;

  logic         rst_meta;
  logic         rst_n;
  logic [15:0]  first;
  logic [1:0]   phase;
  logic         primed;
  logic         tick;
  logic [1:0]   filled;
  logic [127:0] current;
  logic [127:0] previous;
  logic [7:0]   edges;
  logic [7:0]   edges_next;
  logic [7:0]   word_count;
  logic         align_meta;
  logic         align_sync;

  logic [7:0]   lane_locked;
  logic [7:0]   locking;
  logic [7:0]   near;
  logic [7:0]   last_word;
  logic [4:0]   shift     [8];
  logic [4:0]   match     [8];
  logic [7:0]   lock_word [8];
  logic [7:0]   apart     [8];
  logic [1:0]   lag       [8];
  logic [15:0]  aligned   [8];
  logic [15:0]  delayed   [8][3];

  // Hold everything in reset while the gate is closed
  always_ff @(posedge ck2 or negedge open) begin
    if (!open) {rst_n, rst_meta} <= 2'b00;
    else       {rst_n, rst_meta} <= {rst_meta, 1'b1};
  end

  assign running = rst_n;

  // Capture q0 of both demuxes on the falling edge
  always_ff @(negedge ck2 or negedge rst_n) begin
    if (!rst_n) begin
      first <= '0;
    end else begin
      for (int lane = 0; lane < 8; lane++) first[2*lane +: 2] <= {f0[lane], r0[lane]};
    end
  end

  // Assemble words, oldest bit at bit 0
  assign edges_next = edges + 8'd1;
  assign tick       = phase == 2'd0 && primed;

  always_ff @(posedge ck2 or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= '0;
      primed     <= 1'b0;
      filled     <= '0;
      current    <= '0;
      previous   <= '0;
      edges      <= '0;
      edges_gray <= '0;
      word_count <= '0;
      align_meta <= 1'b0;
      align_sync <= 1'b0;
    end else begin
      phase <= phase + 2'd1;
      if (phase == 2'd3) primed <= 1'b1;
      if (edges != 8'hff) begin
        edges      <= edges_next;
        edges_gray <= edges_next ^ (edges_next >> 1);
      end
      {align_sync, align_meta} <= {align_meta, align};
      for (int lane = 0; lane < 8; lane++) begin
        current[16*lane +: 16] <= {f1[lane], r1[lane], first[2*lane + 1], first[2*lane], current[16*lane + 4 +: 12]};
      end
      if (tick) begin
        previous   <= current;
        word_count <= word_count + 8'd1;
        if (filled != 2'd3) filled <= filled + 2'd1;
      end
    end
  end

  // Find the sync word, earliest offset first
  function automatic logic [4:0] find(input logic [15:0] older, input logic [15:0] newer);
    logic [31:0] window;
    logic [4:0]  found;
    window = {newer, older};
    found  = '0;
    for (int offset = 16; offset >= 1; offset--) begin
      if (window[offset +: 16] == SYNC_WORD) found = 5'(offset);
    end
    return found;
  endfunction

  function automatic logic [15:0] select(input logic [15:0] older, input logic [15:0] newer,
                                         input logic [4:0] offset);
    logic [31:0] window;
    window = {newer, older};
    return window[offset +: 16];
  endfunction

  always_comb begin
    for (int lane = 0; lane < 8; lane++) begin
      match[lane]   = find(previous[16*lane +: 16], current[16*lane +: 16]);
      aligned[lane] = select(previous[16*lane +: 16], current[16*lane +: 16], shift[lane]);
      locking[lane] = lane_locked[lane] || match[lane] != 5'd0;
      apart[lane]   = lane_locked[lane] ? word_count - lock_word[lane] : 8'd0;
      near[lane]    = apart[lane] < 8'd4;
      lag[lane]     = 2'(last_word - lock_word[lane]);
    end
  end

  // Lock each bit, then hold back the early bits so every sync word leaves together
  always_ff @(posedge ck2 or negedge rst_n) begin
    if (!rst_n) begin
      lane_locked <= '0;
      locked      <= 1'b0;
      misaligned  <= 1'b0;
      last_word   <= '0;
      for (int lane = 0; lane < 8; lane++) begin
        shift[lane]     <= '0;
        lock_word[lane] <= '0;
        for (int depth = 0; depth < 3; depth++) delayed[lane][depth] <= '0;
      end
    end else if (tick) begin
      for (int lane = 0; lane < 8; lane++) begin
        delayed[lane][0] <= aligned[lane];
        for (int depth = 1; depth < 3; depth++) delayed[lane][depth] <= delayed[lane][depth - 1];
        if (align_sync && filled != 2'd0 && !lane_locked[lane] && match[lane] != 5'd0) begin
          lane_locked[lane] <= 1'b1;
          shift[lane]       <= match[lane];
          lock_word[lane]   <= word_count;
        end
      end
      if (align_sync && filled != 2'd0 && !locked && !misaligned && &locking) begin
        last_word <= word_count;
        if (&near) locked <= 1'b1;
        else       misaligned <= 1'b1;
      end
    end
  end

  // Write raw words while the deskew is swept, aligned words once locked
  always_ff @(posedge ck2 or negedge rst_n) begin
    if (!rst_n) begin
      write      <= 1'b0;
      write_data <= '0;
    end else begin
      write <= tick && (align_sync ? locked : filled != 2'd0);
      if (tick) begin
        for (int lane = 0; lane < 8; lane++) begin
          if (!locked)              write_data[16*lane +: 16] <= current[16*lane +: 16];
          else if (lag[lane] == 0)  write_data[16*lane +: 16] <= aligned[lane];
          else                      write_data[16*lane +: 16] <= delayed[lane][lag[lane] - 2'd1];
        end
      end
    end
  end

endmodule
