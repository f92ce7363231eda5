// Read FIFO from the divided strobe to the host clock

module word_fifo #(
  parameter int WIDTH = 128
) (
  input  logic             write_clk,
  input  logic             write_rst_n,
  input  logic             write,
  input  logic [WIDTH-1:0] write_data,
  input  logic             read_clk,
  input  logic             read_clear,
  output logic             read_valid,
  output logic [WIDTH-1:0] read_data
);

  // No full flag: both sides run at the word rate, so the fill stays at the pointer latency
  logic [WIDTH-1:0] store [8];
  logic [3:0] write_ptr;
  logic [3:0] write_gray;
  logic [3:0] read_ptr;
  logic [3:0] read_gray;
  logic [3:0] seen_meta;
  logic [3:0] seen_gray;
  logic       empty;

  function automatic logic [3:0] to_gray(input logic [3:0] value);
    return value ^ (value >> 1);
  endfunction

  // Write side
  always_ff @(posedge write_clk or negedge write_rst_n) begin
    if (!write_rst_n) begin
      write_ptr  <= '0;
      write_gray <= '0;
    end else if (write) begin
      write_ptr  <= write_ptr + 4'd1;
      write_gray <= to_gray(write_ptr + 4'd1);
    end
  end

  always_ff @(posedge write_clk) begin
    if (write) store[write_ptr[2:0]] <= write_data;
  end

  // Read side, cleared in the same cycle as the gate closes
  always_ff @(posedge read_clk) begin
    if (read_clear) begin
      seen_meta  <= '0;
      seen_gray  <= '0;
      read_ptr   <= '0;
      read_gray  <= '0;
      read_valid <= 1'b0;
      read_data  <= '0;
    end else begin
      {seen_gray, seen_meta} <= {seen_meta, write_gray};
      read_valid <= !empty;
      if (!empty) begin
        read_data <= store[read_ptr[2:0]];
        read_ptr  <= read_ptr + 4'd1;
        read_gray <= to_gray(read_ptr + 4'd1);
      end
    end
  end

  assign empty = seen_gray == read_gray;

endmodule
