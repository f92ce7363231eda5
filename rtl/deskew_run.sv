// Passing run of one bit's deskew sweep

module deskew_run (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       judge,
  input  logic [6:0] code,
  input  logic       pass,
  input  logic [6:0] min_length,
  output logic       found,
  output logic [6:0] centre
);

  logic       in_run;
  logic [6:0] start;
  logic [6:0] last;
  logic [7:0] length;
  logic [7:0] distance;
  logic [7:0] best;
  logic       closing;

  // A run closes on a failing code or at the end of the sweep
  assign closing = in_run && (!pass || code == 7'd127);
  assign last    = pass ? code : code - 7'd1;
  assign length  = 8'(last) - 8'(start) + 8'd1;
  assign distance = 8'(start) + 8'(last) > 8'd127 ? 8'(start) + 8'(last) - 8'd127
                                                  : 8'd127 - 8'(start) - 8'(last);

  // Keep the run whose centre is nearest mid-range
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      in_run <= 1'b0;
      start  <= '0;
      found  <= 1'b0;
      centre <= 7'd64;
      best   <= 8'hff;
    end else if (clear) begin
      in_run <= 1'b0;
      found  <= 1'b0;
      centre <= 7'd64;
      best   <= 8'hff;
    end else if (judge) begin
      if (pass && !in_run) begin
        in_run <= code != 7'd127;
        start  <= code;
        if (code == 7'd127 && min_length <= 7'd1 && 8'd127 < best) begin
          found  <= 1'b1;
          centre <= 7'd127;
          best   <= 8'd127;
        end
      end
      if (closing) begin
        in_run <= 1'b0;
        if (length >= 8'(min_length) && distance < best) begin
          found  <= 1'b1;
          centre <= 7'((8'(start) + 8'(last)) >> 1);
          best   <= distance;
        end
      end
    end
  end

endmodule
