// Logic testbench around both PHYs
`timescale 1ps/1ps

module tb_top;

  localparam int UI      = 125;
  localparam int HISTORY = 1024;

  // Set by the bit-level model
  integer       strobe_delay = 2000;
  integer       sideband_late = 0;
  integer       seed = 1;
  logic         strobe_present = 1'b1;
  logic         rx_live = 1'b0;
  logic [8:0]   cmp = '0;
  logic [63:0]  lane_shift = '0;
  logic [255:0] lane_rate = '0;

  // Driven by the bench
  logic         rst_n = 1'b0;
  logic         psel = 1'b0;
  logic         penable = 1'b0;
  logic         pwrite = 1'b0;
  logic [7:0]   paddr = '0;
  logic [31:0]  pwdata = '0;
  logic         idle_req = 1'b0;
  logic         wake_req = 1'b0;
  logic [127:0] tx_data = '0;

  // Clocks: the memory word clock rises with every fourth ck2 edge
  logic mck2 = 1'b0;
  logic mclk = 1'b0;
  logic hclk = 1'b0;
  integer mem_phase = 0;

  always #250 begin
    mck2 = ~mck2;
    if (mck2) begin
      mem_phase = mem_phase + 1;
      if (mem_phase % 4 == 0) mclk = 1'b1;
      if (mem_phase % 4 == 2) mclk = 1'b0;
    end
  end

  initial begin
    #600;
    forever #1000 hclk = ~hclk;
  end

  // Memory side
  logic [2:0]  sb_host;
  logic [2:0]  sb_pipe [4];
  logic [2:0]  sb_mem;
  logic        tx_take;
  logic        tx_en;
  logic [35:0] tx_q;

  always @(posedge mclk) begin
    sb_pipe[0] <= sb_host;
    for (int k = 1; k < 4; k++) sb_pipe[k] <= sb_pipe[k - 1];
  end
  assign sb_mem = sb_pipe[sideband_late];

  mem_phy u_mem (
    .clk     (mclk),
    .ck2     (mck2),
    .rst_n   (rst_n),
    .sb_cmd  (sb_mem),
    .tx_data (tx_data),
    .tx_take (tx_take),
    .tx_en   (tx_en),
    .tx_q    (tx_q)
  );

  // Host side
  logic [31:0]  prdata;
  logic         pready;
  logic         pslverr;
  logic         trained;
  logic         rd_valid;
  logic [127:0] rd_data;
  logic         rx_en;
  logic [1:0]   hys;
  logic [53:0]  trim_enn;
  logic [53:0]  trim_enp;
  logic [8:0]   trim_enx;
  logic [55:0]  deskew_th;
  logic [31:0]  deskew_bin;
  logic [6:0]   strobe_th;
  logic [3:0]   strobe_bin;
  logic         gate_rstb;
  logic         gate_en;
  logic         div_rstb;
  logic         ck2 = 1'b0;
  logic [7:0]   r0 = '0;
  logic [7:0]   r1 = '0;
  logic [7:0]   f0 = '0;
  logic [7:0]   f1 = '0;

  host_phy u_host (
    .hclk       (hclk),
    .rst_n      (rst_n),
    .psel       (psel),
    .penable    (penable),
    .pwrite     (pwrite),
    .paddr      (paddr),
    .pwdata     (pwdata),
    .prdata     (prdata),
    .pready     (pready),
    .pslverr    (pslverr),
    .idle_req   (idle_req),
    .wake_req   (wake_req),
    .trained    (trained),
    .rd_valid   (rd_valid),
    .rd_data    (rd_data),
    .sb_cmd     (sb_host),
    .rx_en      (rx_en),
    .hys        (hys),
    .trim_enn   (trim_enn),
    .trim_enp   (trim_enp),
    .trim_enx   (trim_enx),
    .cmp        (cmp),
    .deskew_th  (deskew_th),
    .deskew_bin (deskew_bin),
    .strobe_th  (strobe_th),
    .strobe_bin (strobe_bin),
    .gate_rstb  (gate_rstb),
    .gate_en    (gate_en),
    .div_rstb   (div_rstb),
    .ck2        (ck2),
    .r0         (r0),
    .r1         (r1),
    .f0         (f0),
    .f1         (f1)
  );

  // Record every transmitted bit, bit 0 of each nibble first
  logic   sent [9][HISTORY];
  integer sent_index = 0;
  logic [32:0] strobe_event = '0;

  always @(posedge mck2) begin
    #1;
    for (int k = 0; k < 4; k++) begin
      for (int lane = 0; lane < 9; lane++) sent[lane][(sent_index + k) % HISTORY] = tx_q[4*lane + k] & tx_en;
      strobe_event <= #(strobe_delay + k * UI) {1'b0, 32'(sent_index + k)} | (33'(tx_q[32 + k] & tx_en & strobe_present) << 32);
    end
    sent_index = sent_index + 4;
  end

  // Strobe receiver output: it follows the coil only while biased, else it holds
  logic   stb = 1'b0;
  integer stb_index = 0;

  always @(strobe_event) begin
    stb_index = strobe_event[31:0];
    if (rx_live) stb = strobe_event[32];
  end

  // rx_gate: enable retimed by two falling-edge flops, then a low-transparent latch and AND
  logic gate_meta = 1'b0;
  logic gate_sync = 1'b0;
  logic gate_hold = 1'b0;
  logic stbg;

  always @(negedge stb or negedge gate_rstb) begin
    if (!gate_rstb) {gate_sync, gate_meta} <= 2'b00;
    else            {gate_sync, gate_meta} <= {gate_meta, gate_en};
  end
  always @* if (!stb) gate_hold = gate_sync;
  assign stbg = stb & gate_hold;

  // Samplers on both strobe edges, with the model's error rate drawn per bit
  logic [7:0] sample [3];
  integer     data_index;
  logic       bit_value;

  always @(stbg) begin
    sample[2] = sample[1];
    sample[1] = sample[0];
    for (int lane = 0; lane < 8; lane++) begin
      data_index = stb_index + $signed(lane_shift[8*lane +: 8]);
      bit_value  = rx_live & sent[lane][(data_index + HISTORY) % HISTORY];
      if ($unsigned($random(seed)) < lane_rate[32*lane +: 32]) bit_value = ~bit_value;
      sample[0][lane] = bit_value;
    end
  end

  // rx_div2 toggling on the gated strobe, then the demuxes launching on each ck2 edge
  always @(posedge stbg or negedge div_rstb) begin
    if (!div_rstb) ck2 <= #20 1'b0;
    else           ck2 <= #20 ~ck2;
  end

  always @(posedge ck2) begin
    r0 <= #30 sample[2];
    f0 <= #30 sample[1];
  end

  always @(negedge ck2) begin
    r1 <= #30 sample[2];
    f1 <= #30 sample[1];
  end

endmodule
