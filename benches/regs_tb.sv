`timescale 1ns / 1ps

module regs_tb;

  localparam logic [7:0] IDENTIFIER = 8'hD1;
  localparam int SELECT = 1;
  localparam logic [31:0] SELECTS = 32'hFF40_2000;

  // 70 MHz clock; sck at clk/8 and at 50 kHz
  localparam real CLOCK_HALF = 7.143;
  localparam real FAST_HALF  = 57.2;
  localparam real SLOW_HALF  = 10000.0;

  // a stuck bench ends without figures, so its runner fails
  localparam real TIME_LIMIT = 200e6;

  logic       clk  = 1'b0;
  logic       rstn = 1'b1;
  logic       sck  = 1'b0;
  logic       ss_n = 1'b1;
  logic       mosi = 1'b0;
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

  always #(CLOCK_HALF) clk = ~clk;

  initial begin
    #(TIME_LIMIT);
    $display("regs_tb: time limit reached");
    $fatal(1);
  end

  // register model
  logic [7:0] model [0:31];

  task automatic model_reset();
    for (int a = 0; a < 32; a++)
      model[a] = 8'h00;
    model[2] = 8'h80;
    model[3] = 8'h80;
    model[4] = 8'h08;
    model[5] = 8'h08;
  endtask

  function automatic logic [7:0] model_mux();
    logic [4:0] select = model[SELECT][4:0];
    return select == 5'd0 ? IDENTIFIER : model[select];
  endfunction

  function automatic logic [7:0] model_read(input int address);
    if (address == 0)
      return model_mux();
    if (address < 32)
      return model[address];
    return 8'h00;
  endfunction

  task automatic model_write(input int address, input logic [7:0] data);
    if (address >= 1 && address < 32)
      model[address] = data;
  endtask

  // checks
  int failures = 0;
  int checks   = 0;

  task automatic check(input string what, input logic [31:0] got, input logic [31:0] want);
    checks++;
    if (got !== want) begin
      failures++;
      if (failures <= 20)
        $display("%0t ns: %s read %h, model %h", $realtime, what, got, want);
    end
  endtask

  // spi master, mode 0, msb first
  real    half = FAST_HALF;
  integer seed = 7;

  task automatic transfer(input logic [7:0] command, input logic [7:0] data,
                          output logic [7:0] received, input int bits = 16);
    logic [15:0] frame = {command, data};

    // start at a random phase of clk
    #(($unsigned($random(seed)) % 14286) * 0.001);

    received = 8'h00;
    ss_n = 1'b0;
    mosi = frame[15];
    for (int i = 0; i < bits; i++) begin
      #(half);
      if (i >= 8)
        received = {received[6:0], miso};
      sck = 1'b1;
      #(half);
      sck = 1'b0;
      if (i < 15)
        mosi = frame[14 - i];
    end
    #(half);
    ss_n = 1'b1;
    mosi = 1'b0;
    #(half);
  endtask

  task automatic spi_write(input int address, input logic [7:0] data);
    logic [7:0] ignored;
    transfer({1'b0, address[6:0]}, data, ignored);
    model_write(address, data);
  endtask

  task automatic spi_read(input int address, output logic [7:0] data);
    transfer({1'b1, address[6:0]}, 8'h00, data);
  endtask

  task automatic check_read(input int address);
    logic [7:0] data;
    spi_read(address, data);
    check($sformatf("address %0d", address), data, model_read(address));
  endtask

  task automatic check_outputs();
    check("mux_out", mux_out, model_mux());
    check("trim and bias codes", {trim_i, trim_q, bias_lo, bias_rf},
          {model[2], model[3], model[4][3:0], model[5][3:0]});
    check("idle miso", miso, 1'b0);
  endtask

  task automatic check_all();
    for (int a = 0; a < 32; a++)
      check_read(a);
    check_outputs();
  endtask

  initial begin
    model_reset();
    #(20) rstn = 1'b0;
    #(100) rstn = 1'b1;
    #(100);
    check_outputs();
    check_all();

    // every value into every register, read back at clk/8
    for (int r = 1; r < 32; r++) begin
      if (r != SELECT)
        spi_write(SELECT, r);
      for (int v = 0; v < 256; v++) begin
        spi_write(r, v);
        check_read(0);
        check_outputs();
      end
    end

    // read-back select: upper bits ignored, select 0 is the identifier
    foreach (model[a])
      if (a >= 2)
        spi_write(a, 8'h40 + a);
    for (int i = 0; i < 4; i++) begin
      spi_write(SELECT, SELECTS[8*i +: 8]);
      check_read(0);
      check_read(SELECT);
      check_outputs();
    end

    // address 0 is read-only, 31 is the last register
    spi_write(0, 8'h5A);
    check_all();
    spi_write(31, 8'hA5);
    check_read(31);
    check_read(0);

    // 32 to 127 are outside the map: writes ignored, reads zero
    spi_write(32, 8'h3C);
    check_read(32);
    spi_write(127, 8'hC3);
    check_read(127);
    for (int a = 32; a < 128; a++) begin
      spi_write(a, a[7:0] ^ 8'h5A);
      check_read(a);
    end
    check_all();

    // ss_n rising early abandons the transaction
    for (int bits = 1; bits < 16; bits++) begin
      logic [7:0] ignored;
      transfer({1'b0, 7'd2}, ~model[2], ignored, bits);
      check_outputs();
      transfer({1'b1, 7'd3}, 8'h00, ignored, bits);
      check_read(3);
    end
    check_all();

    // 50 kHz
    half = SLOW_HALF;
    spi_write(3, 8'h3C);
    check_read(3);
    spi_write(SELECT, 3);
    check_read(0);
    check_outputs();
    half = FAST_HALF;

    // reset during operation
    #(3.3) rstn = 1'b0;
    model_reset();
    #(50);
    check_outputs();
    rstn = 1'b1;
    #(100);
    check_all();

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
