# Constraints of almond_cal at the 10 MHz calibration clock
current_design almond_cal

set clk_period 100.0
set input_max_pct 0.30
set input_min_pct 0.02
set output_max_pct 0.20

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# Port loads
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# cmp comes from the comparator that cmp_clk strobes, through the down-shifter. It settles well
# inside the sixth cycle and moves no sooner than the strobe flop, the up-shifter and the latch allow.
set_input_delay -clock clk -max [expr {$input_max_pct * $clk_period}] [get_ports cmp]
set_input_delay -clock clk -min [expr {$input_min_pct * $clk_period}] [get_ports cmp]

# The outputs drive the level shifters into the analog blocks.
set outputs [get_ports {cmp_clk trim[*] done}]
set_output_delay -clock clk -max [expr {$output_max_pct * $clk_period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

# rst_n is asynchronous and its release is retimed by the two-flop synchroniser, so its removal
# check is dropped. The recovery check stays as a bound on the wire.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
