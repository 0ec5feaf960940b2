current_design test_ctrl

# TESTER CYCLE
# TEST_EN changes only between test steps, which the test protocol spaces by
# tens of microseconds, so a virtual clock of 100 ns (a 10 MHz tester cycle)
# stands for the tester with a wide margin.
create_clock -name tester -period 100

# STATIC INPUTS
# TRIM0 to TRIM4 come from the integrator's register and hold still in
# operation, so they are timed like TEST_EN.
set static_inputs [get_ports {TEST_EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4}]
set_input_delay -clock tester -max 10 $static_inputs
set_input_delay -clock tester -min 2 $static_inputs
set_input_transition 1.0 $static_inputs

# ANALOG LOADS
set trim_switches [get_ports {TR0 TR1 TR2 TR3 TR4 TR5 TR6 TR7 TR8 TC0 TC1 TC2 TC3 TC4 TC5 TC6 TC7 TC8}]
set_output_delay -clock tester -max 10 [get_ports {PARK MON_EN}]
set_output_delay -clock tester -min 0 [get_ports {PARK MON_EN}]
set_output_delay -clock tester -max 10 $trim_switches
set_output_delay -clock tester -min 0 $trim_switches
set_load 0.01 [get_ports PARK]         ;# pull-down nFET gate, 2 x 0.5 um
set_load 0.08 [get_ports MON_EN]       ;# two 10 x 0.35 um pFET gates and an inverter
set_load 0.02 $trim_switches           ;# gates of the shaper's nFET trim switches

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
