current_design bist

# named clk_period because the platform reads ABC's clock period from this line
set clk_period 1.2
set io_delay [expr {0.2 * $clk_period}]

# CLK_DIV at the top BIST code (ring at 3.3 GHz)
create_clock -name clk_div -period $clk_period [get_ports clk_div]
set_clock_uncertainty 0.05 [get_clocks clk_div]

# level shifter ahead of the clock pin
# CLK_DIV rises 146 to 172 ps after the divider's own edge at ss_hot and ss_cold, and
# 61 to 65 ps at ff_cold, with VDDA and VDDD at either end of their ranges (crossing
# bench). The input and output delays move with it, because the self-test loop from
# ARM to DOUT starts and ends on this clock. The timing script names its corner in
# CORNER; the flow's own steps, which do not, take the slow values.
if {[info exists ::env(CORNER)] && $::env(CORNER) eq "fast"} {
  set shifter_early 0.055
  set shifter_late 0.07
} else {
  set shifter_early 0.14
  set shifter_late 0.18
}
set_clock_latency -source -early $shifter_early [get_clocks clk_div]
set_clock_latency -source -late $shifter_late [get_clocks clk_div]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.005 [all_outputs]

set_input_delay $io_delay -clock clk_div [get_ports dout]
set_output_delay $io_delay -clock clk_div [get_ports {arm sign bist_done bist_pass ring_mon}]

# BIST_RST_N is asynchronous. The core takes its release through a two-stage
# synchroniser, and the boundary flip-flops have a low D until then.
set_false_path -from [get_ports bist_rst_n]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
