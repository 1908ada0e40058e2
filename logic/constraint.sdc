# Sequencer constraints

current_design sequencer

set clk_period 100.0
set port_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay $port_delay -clock clk [get_ports {test bgood hi lo}]
set_output_delay $port_delay -clock clk [all_outputs]

# TEST clears every flop at once and is released while the synchroniser still holds the
# sequence clear, so its removal check is dropped and its recovery bounded to one period.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports test]
set_false_path -hold -from [get_ports test]

# BGOOD is asynchronous and enters only the first synchroniser flop, so any arrival is
# taken. Its hold check is dropped and its path bounded to one period.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports bgood]
set_false_path -hold -from [get_ports bgood]

# HI and LO change only after the strobe that the sequencer raises three clocks before it
# samples them, and hold until the next strobe. They get three clocks for setup, and their
# hold check stays at the launching edge.
set_multicycle_path 3 -setup -from [get_ports {hi lo}]
set_multicycle_path 2 -hold -from [get_ports {hi lo}]
