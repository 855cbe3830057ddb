module spi_slave (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       sck,
  input  logic       ss_n,
  input  logic       mosi,
  output logic       miso,
  output logic [6:0] address,
  output logic       write,
  output logic [7:0] write_data,
  input  logic [7:0] read_data
);

  logic       sck_last;
  logic [4:0] count;
  logic [7:0] shift;
  logic [7:0] command;
  logic [7:0] transmit;

  wire rise = sck & ~sck_last;
  wire fall = ~sck & sck_last;
  wire read = command[7];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sck_last <= 1'b0;
      count    <= '0;
      shift    <= '0;
      command  <= '0;
      transmit <= '0;
      write    <= 1'b0;
    end else begin
      sck_last <= sck;
      write    <= 1'b0;

      // a rising ss_n clears the count, so a short transaction never writes
      if (ss_n) begin
        count    <= '0;
        transmit <= '0;
      end else begin
        if (rise && count != 5'd16) begin
          shift <= {shift[6:0], mosi};
          count <= count + 5'd1;
          if (count == 5'd7)
            command <= {shift[6:0], mosi};
          if (count == 5'd15 && !read)
            write <= 1'b1;
        end

        // mode 0 shifts the next bit out on the falling edge
        if (fall) begin
          if (count == 5'd8 && read)
            transmit <= read_data;
          else
            transmit <= {transmit[6:0], 1'b0};
        end
      end
    end

  assign address    = command[6:0];
  assign write_data = shift;
  assign miso       = transmit[7];

endmodule
