module thrquad_regs (
  input  logic       clk,
  input  logic       rstn,
  input  logic       sck,
  input  logic       ss_n,
  input  logic       mosi,
  output logic       miso,
  output logic [7:0] mux_out,
  output logic [7:0] trim_i,
  output logic [7:0] trim_q,
  output logic [3:0] bias_lo,
  output logic [3:0] bias_rf
);

  logic       rst_n;
  logic       sck_sync;
  logic       ss_n_sync;
  logic       mosi_sync;
  logic [6:0] address;
  logic       write;
  logic [7:0] write_data;
  logic [7:0] read_data;

  // reset asserts at once and releases two clocks later
  sync2 #(.RESET_VALUE(1'b0)) reset_release (
    .clk(clk), .rst_n(rstn), .d(1'b1), .q(rst_n)
  );

  // spi inputs
  sync2 #(.RESET_VALUE(1'b0)) sck_input (
    .clk(clk), .rst_n(rst_n), .d(sck), .q(sck_sync)
  );
  sync2 #(.RESET_VALUE(1'b1)) ss_n_input (
    .clk(clk), .rst_n(rst_n), .d(ss_n), .q(ss_n_sync)
  );
  sync2 #(.RESET_VALUE(1'b0)) mosi_input (
    .clk(clk), .rst_n(rst_n), .d(mosi), .q(mosi_sync)
  );

  spi_slave spi (
    .clk(clk),
    .rst_n(rst_n),
    .sck(sck_sync),
    .ss_n(ss_n_sync),
    .mosi(mosi_sync),
    .miso(miso),
    .address(address),
    .write(write),
    .write_data(write_data),
    .read_data(read_data)
  );

  reg_file registers (
    .clk(clk),
    .rst_n(rst_n),
    .write(write),
    .address(address),
    .write_data(write_data),
    .read_data(read_data),
    .mux_out(mux_out),
    .trim_i(trim_i),
    .trim_q(trim_q),
    .bias_lo(bias_lo),
    .bias_rf(bias_rf)
  );

endmodule
