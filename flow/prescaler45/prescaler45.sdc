# prescaler45 constraints

# Define the input clock and the divided clocks
create_clock -name CLK -period 2.5 [get_ports CLK]
create_generated_clock -name MON0 -source [get_ports CLK] -divide_by 2 [get_pins div0/Q]
create_generated_clock -name MON1 -source [get_pins div0/Q] -divide_by 2 [get_pins div1/Q]
create_generated_clock -name MON2 -source [get_pins div1/Q] -divide_by 2 [get_pins div2/Q]
create_generated_clock -name MON3 -source [get_pins div2/Q] -divide_by 2 [get_pins div3/Q]
create_generated_clock -name MON4 -source [get_pins div3/Q] -divide_by 2 [get_pins div4/Q]

# Drive and load the ports
set_input_transition 0.1 [get_ports CLK]
set_load 0.006 [get_ports MON*]

# Set the library's 2 ns slew limit on the design. Without it, OpenSTA's
# max_slew_check_limit came back as a different number in each of five flow
# runs, and the run that got -Inf stopped in the flow's metrics report. With
# it, three runs in a row read Inf, which the report skips.
set_max_transition 2.0 [current_design]
