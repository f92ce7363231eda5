// Memory-side 16:4 serializer

module mem_serializer #(
  parameter int LANES = 9
) (
  input  logic                  clk,
  input  logic                  ck2,
  input  logic                  rst_n,
  input  logic [16*LANES-1:0]   word,
  output logic [4*LANES-1:0]    tx_q
);

  logic       toggle;
  logic       seen;
  logic       rst2_meta;
  logic       rst2_n;
  logic [12*LANES-1:0] rest;

  // Mark each word clock edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) toggle <= 1'b0;
    else        toggle <= ~toggle;
  end

  // Release the 2 GHz reset on ck2
  always_ff @(posedge ck2 or negedge rst_n) begin
    if (!rst_n) {rst2_n, rst2_meta} <= 2'b00;
    else        {rst2_n, rst2_meta} <= {rst2_meta, 1'b1};
  end

  // The word clock and ck2 come from one divider, so toggle is sampled as a timed path
  // one ck2 period after it changes, and the load lands half a word after word was set.
  always_ff @(posedge ck2 or negedge rst2_n) begin
    if (!rst2_n) begin
      seen <= 1'b0;
      rest <= '0;
      tx_q <= '0;
    end else begin
      seen <= toggle;
      for (int lane = 0; lane < LANES; lane++) begin
        if (seen != toggle) begin
          tx_q[4*lane +: 4]  <= word[16*lane +: 4];
          rest[12*lane +: 12] <= word[16*lane + 4 +: 12];
        end else begin
          tx_q[4*lane +: 4]  <= rest[12*lane +: 4];
          rest[12*lane +: 12] <= {4'b0000, rest[12*lane + 4 +: 8]};
        end
      end
    end
  end

endmodule
