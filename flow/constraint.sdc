# lna_seq timing constraints
current_design lna_seq

# Clock from the radio controller, 32 MHz
create_clock -name clk -period 31.25 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Inputs: 100 ps edges; en launched from a rising clk edge within 5 ns
set_input_transition 0.1 [get_ports {clk rst_n en}]
set_input_delay -clock clk -max 5.0 [get_ports en]
set_input_delay -clock clk -min 0.0 [get_ports en]
set_input_delay -clock clk 0.0 [get_ports rst_n]

# rst_n is released while en is low, and the count's clear (rst_n & en) stays
# low until en rises: recovery and removal are timed from en, not from rst_n.
set_false_path -from [get_ports rst_n]

# Loads of lna_pdwake and lna_buf plus wiring: `on` drives the buffer's 154 um
# footer switch (~0.3 pF), `pre` two inverters; rdy leaves the IP.
set_load 0.35 [get_ports on]
set_load 0.02 [get_ports pre]
set_load 0.02 [get_ports rdy]

# Outputs: each within 2 ns of en at its latest (5 ns after the edge); the
# analog inputs capture nothing, so there is no hold bound.
set_output_delay -clock clk -max [expr {31.25 - 5.0 - 2.0}] [get_ports {on pre rdy}]
set_output_delay -clock clk -min 0.0 [get_ports {on pre rdy}]

# Derate every path 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
