current_design test_ctrl

# TESTER CYCLE
# TEST_EN changes only between test steps, which the test protocol spaces by
# tens of microseconds, so a virtual clock of 100 ns (a 10 MHz tester cycle)
# stands for the tester with a wide margin.
create_clock -name tester -period 100

# TESTER PIN
set_input_delay -clock tester -max 10 [get_ports TEST_EN]
set_input_delay -clock tester -min 2 [get_ports TEST_EN]
set_input_transition 1.0 [get_ports TEST_EN]

# ANALOG LOADS
set_output_delay -clock tester -max 10 [get_ports {PARK MON_EN}]
set_output_delay -clock tester -min 0 [get_ports {PARK MON_EN}]
set_load 0.01 [get_ports PARK]         ;# pull-down nFET gate, 2 x 0.5 um
set_load 0.08 [get_ports MON_EN]       ;# two 10 x 0.35 um pFET gates and an inverter

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
