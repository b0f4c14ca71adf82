# =============================================================================
# ridspa_selftest.sdc   sequencer constraints, 100 MHz test clock
# =============================================================================

current_design ridspa_selftest

set period       10.0
set input_delay  [expr 0.2 * $period]
set output_delay [expr 0.2 * $period]

# -----------------------------------------------------------------------------
# Clock and derates
# -----------------------------------------------------------------------------

create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2  [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay  $input_delay  -clock CLK [get_ports {EN TEST RST_N FLAG}]
set_output_delay $output_delay -clock CLK [all_outputs]

# -----------------------------------------------------------------------------
# Clock gate exceptions
# -----------------------------------------------------------------------------

# CLK only opens the set and reset gates of the gate latch to the enable, and
# the latch then moves with the enable, never with a CLK edge. Their CLK arcs
# are cut, so that no clock enters the latch loop and the clock reaches the
# registers through the output gate alone. The latch output is still checked
# at the output gate against the next CLK rise. An enable that comes while
# CLK is high waits for the fall, and that wait, one NOR3 delay within the
# 5 ns low phase, is the part left untimed.
set_disable_timing -from A -to Y [get_cells {gate.set_gate gate.reset_gate}]

# The latch loops are cut at their feedback from the latch output, so that
# the enable path through the set gate and both NORs stays timed.
set_disable_timing -from B -to Y [get_cells gate.latch_false]
set_disable_timing -from C -to Y [get_cells gate.set_gate]

# The set and reset gates pass the enable only while CLK is low, so the latch
# output never moves while CLK is high, which is the window of the hold check
# at the output gate.
set_false_path -hold -through [get_pins {gate.set_gate/B gate.reset_gate/B}] \
    -through [get_pins gate.output_gate/B]

# Reset clears the gate latch together with every register, so a clock pulse
# that it cuts short reaches only registers held in reset. Its release leaves
# the latch closed.
set_false_path -from [get_ports RST_N] -through [get_pins gate.latch_true/C]
