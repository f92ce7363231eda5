// Offset trim of the nine receivers

module host_trim (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        stop,
  input  logic        invert,
  input  logic [8:0]  tap,
  output logic        busy,
  output logic [62:0] code,
  output logic [8:0]  flag
);

  // A step waits for the slow DAC switch drives and two synchronizer stages
  localparam int STEP_CLOCKS = 4;

  typedef enum logic [1:0] { RISE, FALL, DONE } search_t;

  search_t    search [9];
  logic [6:0] rising [9];
  logic [1:0] wait_count;
  logic [8:0] tap_meta;
  logic [8:0] tap_sync;
  logic [8:0] high;
  logic [8:0] finished;

  // Synchronize the comparator outputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) {tap_sync, tap_meta} <= '0;
    else        {tap_sync, tap_meta} <= {tap_meta, tap};
  end

  assign high = tap_sync ^ {9{invert}};

  always_comb begin
    for (int rx = 0; rx < 9; rx++) finished[rx] = search[rx] == DONE;
  end

  // Step every code up to its rising trip, then down to its falling trip
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy       <= 1'b0;
      wait_count <= '0;
      code       <= {9{7'd64}};
      flag       <= '0;
      for (int rx = 0; rx < 9; rx++) begin
        search[rx] <= DONE;
        rising[rx] <= '0;
      end
    end else if (start) begin
      busy       <= 1'b1;
      wait_count <= '0;
      code       <= '0;
      flag       <= '0;
      for (int rx = 0; rx < 9; rx++) search[rx] <= RISE;
    end else if (busy && (stop || &finished)) begin
      busy <= 1'b0;
      for (int rx = 0; rx < 9; rx++) begin
        if (search[rx] != DONE) begin
          search[rx] <= DONE;
          flag[rx]   <= 1'b1;
        end
      end
    end else if (busy) begin
      wait_count <= wait_count + 2'd1;
      if (wait_count == 2'(STEP_CLOCKS - 1)) begin
        for (int rx = 0; rx < 9; rx++) begin
          case (search[rx])
            RISE:
              if (high[rx]) begin
                rising[rx] <= code[7*rx +: 7];
                if (code[7*rx +: 7] == 7'd0) begin
                  search[rx] <= DONE;
                  flag[rx]   <= 1'b1;
                end else begin
                  search[rx]       <= FALL;
                  code[7*rx +: 7]  <= code[7*rx +: 7] - 7'd1;
                end
              end else if (code[7*rx +: 7] == 7'd127) begin
                search[rx] <= DONE;
                flag[rx]   <= 1'b1;
              end else begin
                code[7*rx +: 7] <= code[7*rx +: 7] + 7'd1;
              end
            FALL:
              if (!high[rx]) begin
                search[rx]      <= DONE;
                code[7*rx +: 7] <= 7'((8'(rising[rx]) + 8'(code[7*rx +: 7]) + 8'd1) >> 1);
              end else if (code[7*rx +: 7] == 7'd0) begin
                search[rx] <= DONE;
                flag[rx]   <= 1'b1;
              end else begin
                code[7*rx +: 7] <= code[7*rx +: 7] - 7'd1;
              end
            default: ;
          endcase
        end
      end
    end
  end

endmodule
