current_design thrquad_regs

set period 14.286
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# spi pins and rstn are asynchronous to clk, each enters through a two-stage synchroniser
set asynchronous [get_ports {rstn sck ss_n mosi}]
set_input_delay 0 -clock clk $asynchronous
set_false_path -from $asynchronous

set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]
