// Passing run of one bit's deskew sweep

module deskew_run (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       judge,
  input  logic [6:0] code,
  input  logic       pass,
  input  logic [6:0] min_length,
  input  logic [6:0] target,
  output logic       found,
  output logic [6:0] centre
);

  logic       in_run;
  logic [6:0] start;
  logic [6:0] last;
  logic [7:0] length;
  logic [7:0] ends;
  logic [7:0] twice;
  logic [7:0] distance;
  logic [7:0] end_distance;
  logic [7:0] best;
  logic       best_whole;
  logic       whole;
  logic       closing;

  // A run closes on a failing code or at the end of the sweep
  assign closing = in_run && (!pass || code == 7'd127);
  assign last    = pass ? code : code - 7'd1;
  assign length  = 8'(last) - 8'(start) + 8'd1;

  // Compare centres in half codes, where the sums of two codes fit in eight bits
  assign ends         = 8'(start) + 8'(last);
  assign twice        = {target, 1'b0};
  assign distance     = ends > twice ? ends - twice : twice - ends;
  assign end_distance = 8'd254 - twice;

  // Prefer a run that fails on both sides. A run cut off by either end of the sweep does not show
  // its eye's centre.
  assign whole = start != 7'd0 && !pass;

  // Keep the whole run whose centre is nearest the target, the earlier one on a tie
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      in_run     <= 1'b0;
      start      <= '0;
      found      <= 1'b0;
      centre     <= 7'd64;
      best       <= 8'hff;
      best_whole <= 1'b0;
    end else if (clear) begin
      in_run     <= 1'b0;
      found      <= 1'b0;
      centre     <= 7'd64;
      best       <= 8'hff;
      best_whole <= 1'b0;
    end else if (judge) begin
      if (pass && !in_run) begin
        in_run <= code != 7'd127;
        start  <= code;
        if (code == 7'd127 && min_length <= 7'd1 && !best_whole && (!found || end_distance < best)) begin
          found  <= 1'b1;
          centre <= 7'd127;
          best   <= end_distance;
        end
      end
      if (closing) begin
        in_run <= 1'b0;
        if (length >= 8'(min_length)
            && (!found || whole && !best_whole || whole == best_whole && distance < best)) begin
          found      <= 1'b1;
          centre     <= 7'(ends >> 1);
          best       <= distance;
          best_whole <= whole;
        end
      end
    end
  end

endmodule
