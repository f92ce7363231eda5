// Static decode of the delay and trim codes

module code_decode (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [62:0] trim,
  input  logic [55:0] deskew,
  input  logic [6:0]  strobe,
  output logic [53:0] trim_enn,
  output logic [53:0] trim_enp,
  output logic [8:0]  trim_enx,
  output logic [55:0] deskew_th,
  output logic [31:0] deskew_bin,
  output logic [6:0]  strobe_th,
  output logic [3:0]  strobe_bin
);

  // Top three bits to seven thermometer bits, th[k-1] for level >= k
  function automatic logic [6:0] thermometer(input logic [2:0] level);
    logic [6:0] bits;
    for (int k = 1; k <= 7; k++) bits[k - 1] = level >= 3'(k);
    return bits;
  endfunction

  // Register every pin so no cell input sees a decode glitch, reset to the reset codes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim_enn   <= '0;
      trim_enp   <= '0;
      trim_enx   <= '0;
      deskew_th  <= {8{7'b0001111}};
      deskew_bin <= '0;
      strobe_th  <= 7'b0000001;
      strobe_bin <= 4'hf;
    end else begin
      for (int rx = 0; rx < 9; rx++) begin
        trim_enn[6*rx +: 6] <= {6{trim[7*rx + 6]}} & trim[7*rx +: 6];
        trim_enp[6*rx +: 6] <= ~({6{trim[7*rx + 6]}} | trim[7*rx +: 6]);
        trim_enx[rx]        <= ~trim[7*rx + 6];
      end
      for (int lane = 0; lane < 8; lane++) begin
        deskew_th[7*lane +: 7]  <= thermometer(deskew[7*lane + 4 +: 3]);
        deskew_bin[4*lane +: 4] <= deskew[7*lane +: 4];
      end
      strobe_th  <= thermometer(strobe[6:4]);
      strobe_bin <= strobe[3:0];
    end
  end

endmodule
