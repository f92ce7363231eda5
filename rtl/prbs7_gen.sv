// PRBS7 word generator

module prbs7_gen #(
  parameter logic [6:0] SEED = 7'h7f
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        step,
  output logic [15:0] word
);

  logic [6:0] state;

  // Advance x^7 + x^6 + 1 by sixteen bits, bit 0 sent first
  function automatic logic [22:0] advance(input logic [6:0] start);
    logic [6:0]  s;
    logic [15:0] bits;
    s = start;
    for (int k = 0; k < 16; k++) begin
      bits[k] = s[6] ^ s[5];
      s = {s[5:0], bits[k]};
    end
    return {s, bits};
  endfunction

  logic [22:0] next;
  assign next = advance(state);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= SEED;
    end else if (step) begin
      state <= next[22:16];
    end
  end

  assign word = next[15:0];

endmodule
