# meissa_ctrl: 256 kHz macro clock

set clk_period 3906.25
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5 % derate on every delay, for setup and hold alike
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# trim writes come from the host in step with clk
set_input_delay -max [expr {0.2 * $clk_period}] -clock clk [get_ports {trim_d[*] trim_we}]
set_input_delay -min 0 -clock clk [get_ports {trim_d[*] trim_we}]

# q settles a few ns after LAT, which clkgen raises about 23 ns after the rising edge
# of clk at the typical corner; the window leaves room for the slow corner
set_input_delay -max 60 -clock clk [get_ports q]
set_input_delay -min 15 -clock clk [get_ports q]

# rst_n is asynchronous and goes only to the synchroniser
set_false_path -from [get_ports rst_n]

set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
