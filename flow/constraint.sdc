# March C- controller at 50 MHz

current_design march_controller

set period 20.0
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# 5% on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Once the tree is built, port delays count from the registers' mean clock arrival, so the
# macro and the microcontroller are taken to see clk when these registers do.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# SRAM macro pins, at the macro's stated figures: 0.2 ns setup and 0.5 ns hold at cs, we,
# addr and din, and dout valid 5 ns after the edge. No minimum access time is stated, so
# dout may move from the edge on.
set macro_inputs [get_ports {mem_cs mem_we mem_addr[*] mem_din[*]}]
set_output_delay {*}$outside -max 0.2 $macro_inputs
set_output_delay {*}$outside -min -0.5 $macro_inputs
set_input_delay {*}$outside -max 5.0 [get_ports {mem_dout[*]}]
set_input_delay {*}$outside -min 0.0 [get_ports {mem_dout[*]}]

# Microcontroller side, 20% of the period both ways
set io_delay [expr {0.2 * $period}]
set_input_delay {*}$outside $io_delay [get_ports {start reset_n}]
set_output_delay {*}$outside $io_delay [get_ports {done fail fail_addr[*] fail_data[*]}]
