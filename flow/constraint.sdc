# Sequencer constraints

set period 31250.0

# Clock
create_clock -name CLK -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Registered outputs
set_output_delay -clock CLK -max [expr {0.2 * $period}] [get_ports {run reset rdy}]
set_output_delay -clock CLK -min 0.0 [get_ports {run reset rdy}]

# Power-down is asynchronous to CLK. It clears the registers and drives en without a clock,
# so its paths keep a delay bound in place of a setup check and have no hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
