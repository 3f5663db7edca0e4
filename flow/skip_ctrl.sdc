# Skip-control timing constraints
current_design skip_ctrl

# Pump clock, 20 MHz
set clk_period 50.0
create_clock -name CLK -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Drivers and loads of the neighbouring blocks
# The clock comes from the clock gate block's buf_1, with no tree after it
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {en pump}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports clk]
set_load 0.010 [all_outputs]

# The comparator decides 10 to 20 ns after CLK falls; the clock gate and the
# READY run sample it at the next rising edge.
set_input_delay -clock CLK -clock_fall -max 20.0 [get_ports pump]
set_input_delay -clock CLK -clock_fall -min 10.0 [get_ports pump]

# EN is asynchronous. It clears the synchroniser and ENQ at once, and the
# READY flops through the synchroniser's clear; it is also the D of the first
# synchroniser flop and of ENQ, which it holds clear while low. Its release is
# timed from the falling edge, so that the flops it clears leave reset in the
# same cycle (recovery and removal); the synchroniser covers a release at any
# other time, and the READY flops leave reset on a clock edge.
set_input_delay -clock CLK -clock_fall -max 5.0 [get_ports en]
set_input_delay -clock CLK -clock_fall -min 0.0 [get_ports en]

# EN's fall also reaches the clock gate's GATE, through the synchroniser's
# clear, at any time. In the gate's setup window it gives a whole pulse, none
# or a runt, and ENQ, cleared by the same fall, holds the last plates low
# through any of them. That path is false; the recovery and removal checks stay.
set_false_path -from [get_ports en] -to [get_pins icg/GATE]

# GCLK and ENQ drive the plate generator. Both must settle within 5 ns of
# the rising edge of CLK, well before CLK falls and the comparator is clocked.
set_output_delay -clock CLK -clock_fall -max 20.0 [get_ports {gclk enq}]
set_output_delay -clock CLK -clock_fall -min 0.0 [get_ports {gclk enq}]

# READY goes to the system, one cycle
set_output_delay -clock CLK -max 10.0 [get_ports ready]
set_output_delay -clock CLK -min 0.0 [get_ports ready]
