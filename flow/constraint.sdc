# lna_seq timing constraints
current_design lna_seq

# Clock from the radio controller, 32 MHz
create_clock -name clk -period 31.25 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Inputs: 100 ps edges; en and lp_req launched from a rising clk edge within 5 ns
set_input_transition 0.1 [get_ports {clk rst_n en lp_req iok}]
set_input_delay -clock clk -max 5.0 [get_ports {en lp_req}]
set_input_delay -clock clk -min 0.0 [get_ports {en lp_req}]
set_input_delay -clock clk 0.0 [get_ports {rst_n iok}]

# iok comes from lna_bias with no clock. Two flags take it, one at the rising and
# one at the falling gated edge, and tolerate a late or missed capture
# (rtl/lna_seq.sv).
set_false_path -from [get_ports iok]

# rst_n is released while en is low, and the count's clear (rst_n & en) stays
# low until en rises: recovery is timed from en, not from rst_n.
set_false_path -from [get_ports rst_n]

# Every flop's clear, and the mode flop's preset, release only where no gated edge
# comes: as en rises, at an edge that the clock gate still holds shut (its own hold
# check keeps it so), or as lp_req moves in sleep. Their removal checks from en and
# lp_req are waived, so that hold repair puts no delay cell on en and `on`;
# recovery stays timed.
set_false_path -hold -from [get_ports {en lp_req}] -to [get_pins {*/RESET_B */SET_B}]

# Loads of lna_pdwake and lna_buf plus wiring: `on` drives the buffer's 44 um
# footer MFTA, its sleep pull-up and lna_pdwake's input (about 0.1 pF; the 0.35 pF
# of the single 154 um footer is kept), `pre` two inverters, `lp` one inverter of
# lna_pdwake, which gates it with `on`; rdy leaves the IP.
set_load 0.35 [get_ports on]
set_load 0.02 [get_ports pre]
set_load 0.05 [get_ports lp]
set_load 0.02 [get_ports rdy]

# Outputs: each within 2 ns of en at its latest (5 ns after the edge); the
# analog inputs capture nothing, so there is no hold bound.
set_output_delay -clock clk -max [expr {31.25 - 5.0 - 2.0}] [get_ports {on pre lp rdy}]
set_output_delay -clock clk -min 0.0 [get_ports {on pre lp rdy}]

# Derate every path 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
