`timescale 1ns / 1ps

module regs_reset_tb;

  localparam real CLOCK_HALF = 7.143;

  // mosi is left unknown: the idle slave must not pass it on
  logic       clk  = 1'b0;
  logic       rstn = 1'b1;
  logic       sck  = 1'b0;
  logic       ss_n = 1'b1;
  logic       mosi = 1'bx;
  logic       miso;
  logic [7:0] mux_out;
  logic [7:0] trim_i;
  logic [7:0] trim_q;
  logic [3:0] bias_lo;
  logic [3:0] bias_rf;

  thrquad_regs dut (
    .clk(clk), .rstn(rstn), .sck(sck), .ss_n(ss_n), .mosi(mosi), .miso(miso),
    .mux_out(mux_out), .trim_i(trim_i), .trim_q(trim_q), .bias_lo(bias_lo), .bias_rf(bias_rf)
  );

  int unknown_outputs = 0;

  task automatic count_unknown();
    logic [32:0] outputs = {miso, mux_out, trim_i, trim_q, bias_lo, bias_rf};
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz)
        unknown_outputs++;
  endtask

  initial begin
    // asserted with the clock stopped
    #(10) rstn = 1'b0;
    #(10) count_unknown();

    // released with the clock running
    fork
      forever #(CLOCK_HALF) clk = ~clk;
    join_none
    #(100) rstn = 1'b1;
    repeat (10) @(posedge clk);
    #(1) count_unknown();

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
