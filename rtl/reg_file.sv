module reg_file #(
  parameter logic [7:0] IDENTIFIER = 8'hD1
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       write,
  input  logic [6:0] address,
  input  logic [7:0] write_data,
  output logic [7:0] read_data,
  output logic [7:0] mux_out,
  output logic [7:0] trim_i,
  output logic [7:0] trim_q,
  output logic [3:0] bias_lo,
  output logic [3:0] bias_rf
);

  localparam int SELECT  = 1;
  localparam int TRIM_I  = 2;
  localparam int TRIM_Q  = 3;
  localparam int BIAS_LO = 4;
  localparam int BIAS_RF = 5;

  // regs[0] is the read-back register, the rest are written over spi
  logic [31:0][7:0] regs;

  wire       in_range = address[6:5] == 2'b00;
  wire [4:0] index    = address[4:0];
  wire [4:0] select   = regs[SELECT][4:0];

  for (genvar a = 1; a < 32; a++) begin : register
    localparam logic [7:0] RESET_VALUE =
      (a == TRIM_I || a == TRIM_Q)   ? 8'h80 :
      (a == BIAS_LO || a == BIAS_RF) ? 8'h08 : 8'h00;

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n)
        regs[a] <= RESET_VALUE;
      else if (write && in_range && index == a)
        regs[a] <= write_data;
  end

  // select 0 reads the identifier, never regs[0] itself
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      regs[0] <= IDENTIFIER;
    else
      regs[0] <= select == 5'd0 ? IDENTIFIER : regs[select];

  assign read_data = in_range ? regs[index] : 8'h00;

  assign mux_out = regs[0];
  assign trim_i  = regs[TRIM_I];
  assign trim_q  = regs[TRIM_Q];
  assign bias_lo = regs[BIAS_LO][3:0];
  assign bias_rf = regs[BIAS_RF][3:0];

endmodule
