// Self-synchronising PRBS7 checker

module prbs7_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        valid,
  input  logic [15:0] word,
  output logic [4:0]  errors
);

  logic [6:0] history;

  // Predict each bit from the seven received before it
  function automatic logic [4:0] count(input logic [6:0] past, input logic [15:0] bits);
    logic [22:0] stream;
    logic [4:0]  n;
    stream = {bits, past};
    n = '0;
    for (int k = 0; k < 16; k++) begin
      n = n + {4'd0, stream[k + 7] ^ stream[k] ^ stream[k + 1]};
    end
    return n;
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= '0;
      errors  <= '0;
    end else if (valid) begin
      history <= word[15:9];
      errors  <= count(history, word);
    end else begin
      errors  <= '0;
    end
  end

endmodule
