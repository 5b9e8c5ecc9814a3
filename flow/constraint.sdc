current_design polrail_tm

# tester clock, 10 MHz
create_clock -name tck -period 100 [get_ports tck]
set_clock_uncertainty -setup 0.2 [get_clocks tck]
set_clock_uncertainty -hold 0.05 [get_clocks tck]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# The tester moves tdi on the falling edge (60 ns allows it 10 ns of skew) and releases
# rst_n with tck held. The budgets count from the tck pin, where the tester sets them.
set inputs [get_ports {tdi rst_n}]
set_input_delay -clock tck -max 60 $inputs
set_input_delay -clock tck -min 0 $inputs

# por_n comes from the regulator's vcore-good detector and is released at least 0.6 us
# after vcore is good, before the tester's first clock, so its release is not timed
set_false_path -from [get_ports por_n]

# tm and tm_b feed the level shifter, which has no clock; the budget keeps their paths timed
set_output_delay -clock tck -max 20 [all_outputs]
set_output_delay -clock tck -min 0 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
