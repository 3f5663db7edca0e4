# Skip-control timing constraints
current_design skip_ctrl

# Pump clock, 20 MHz
set clk_period 50.0
create_clock -name CLK -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Drivers and loads of the neighbouring blocks
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# The comparator decides 10 to 20 ns after CLK falls; the clock gate and the
# READY run sample it at the next rising edge.
set_input_delay -clock CLK -clock_fall -max 20.0 [get_ports pump]
set_input_delay -clock CLK -clock_fall -min 10.0 [get_ports pump]

# EN is asynchronous and only reaches the clears. Its release is timed from
# the falling edge, so that every flop leaves reset in the same cycle
# (recovery and removal); the synchroniser covers a release at any other time.
set_input_delay -clock CLK -clock_fall -max 5.0 [get_ports en]
set_input_delay -clock CLK -clock_fall -min 0.0 [get_ports en]

# GCLK and ENQ drive the plate generator. Both must settle within 5 ns of
# the rising edge of CLK, well before CLK falls and the comparator is clocked.
set_output_delay -clock CLK -clock_fall -max 20.0 [get_ports {gclk enq}]
set_output_delay -clock CLK -clock_fall -min 0.0 [get_ports {gclk enq}]

# READY goes to the system, one cycle
set_output_delay -clock CLK -max 10.0 [get_ports ready]
set_output_delay -clock CLK -min 0.0 [get_ports ready]
