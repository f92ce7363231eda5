// Host-side read PHY

module host_phy (
  input  logic         hclk,
  input  logic         rst_n,

  input  logic         psel,
  input  logic         penable,
  input  logic         pwrite,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [7:0]   paddr,
  input  logic [31:0]  pwdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0]  prdata,
  output logic         pready,
  output logic         pslverr,

  input  logic         idle_req,
  input  logic         wake_req,
  output logic         trained,
  output logic         rd_valid,
  output logic [127:0] rd_data,

  output logic [2:0]   sb_cmd,

  output logic         rx_en,
  output logic [1:0]   hys,
  output logic [53:0]  trim_enn,
  output logic [53:0]  trim_enp,
  output logic [8:0]   trim_enx,
  input  logic [8:0]   cmp,
  output logic [55:0]  deskew_th,
  output logic [31:0]  deskew_bin,
  output logic [6:0]   strobe_th,
  output logic [3:0]   strobe_bin,
  output logic         gate_rstb,
  output logic         gate_en,
  output logic         div_rstb,

  input  logic         ck2,
  input  logic [7:0]   r0,
  input  logic [7:0]   r1,
  input  logic [7:0]   f0,
  input  logic [7:0]   f1
);

  /* verilator lint_off SYNCASYNCNET */
  logic         open;
  /* verilator lint_on SYNCASYNCNET */
  logic         close_late;
  logic         align;
  logic         running;
  logic         write;
  logic [127:0] write_data;
  logic [7:0]   edges_gray;
  logic         locked;
  logic         misaligned;
  logic         fifo_valid;
  logic [127:0] fifo_data;
  logic [62:0]  trim;
  logic [55:0]  deskew;
  logic [6:0]   strobe;

  assign pready  = 1'b1;
  assign pslverr = 1'b0;

  // Release the gate's retiming flops after reset
  always_ff @(posedge hclk or negedge rst_n) begin
    if (!rst_n) gate_rstb <= 1'b0;
    else        gate_rstb <= 1'b1;
  end

  // The divider leaves reset with the gate enable, ahead of the first gated edge, and enters
  // it one clock after the enable falls, once the gate has closed, so it never sees a runt.
  assign gate_en  = open;
  assign div_rstb = open | close_late;

  host_seq u_seq (
    .clk        (hclk),
    .rst_n      (rst_n),
    .psel       (psel),
    .penable    (penable),
    .pwrite     (pwrite),
    .paddr      (paddr[7:2]),
    .pwdata     (pwdata[7:0]),
    .prdata     (prdata),
    .idle_req   (idle_req),
    .wake_req   (wake_req),
    .tap        (cmp),
    .edges_gray (edges_gray),
    .locked     (locked),
    .misaligned (misaligned),
    .fifo_valid (fifo_valid),
    .fifo_data  (fifo_data),
    .sb_cmd     (sb_cmd),
    .rx_en      (rx_en),
    .hys        (hys),
    .trim       (trim),
    .deskew     (deskew),
    .strobe     (strobe),
    .open       (open),
    .close_late (close_late),
    .align      (align),
    .rd_valid   (rd_valid),
    .rd_data    (rd_data),
    .trained    (trained)
  );

  host_capture u_capture (
    .ck2        (ck2),
    .open       (open),
    .align      (align),
    .r0         (r0),
    .r1         (r1),
    .f0         (f0),
    .f1         (f1),
    .write      (write),
    .write_data (write_data),
    .edges_gray (edges_gray),
    .locked     (locked),
    .misaligned (misaligned),
    .running    (running)
  );

  word_fifo #(.WIDTH(128)) u_fifo (
    .write_clk   (ck2),
    .write_rst_n (running),
    .write       (write),
    .write_data  (write_data),
    .read_clk    (hclk),
    .read_clear  (!open),
    .read_valid  (fifo_valid),
    .read_data   (fifo_data)
  );

  code_decode u_decode (
    .clk        (hclk),
    .rst_n      (rst_n),
    .trim       (trim),
    .deskew     (deskew),
    .strobe     (strobe),
    .trim_enn   (trim_enn),
    .trim_enp   (trim_enp),
    .trim_enx   (trim_enx),
    .deskew_th  (deskew_th),
    .deskew_bin (deskew_bin),
    .strobe_th  (strobe_th),
    .strobe_bin (strobe_bin)
  );

endmodule
