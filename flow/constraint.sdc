#------------------------------------------------------------------------------
# constraint.sdc  --  timing of kakia_ctrl on the microcontroller's bus
#------------------------------------------------------------------------------
# 20 MHz, the microcontroller's peripheral bus clock
set clk_period 50.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

#------------------------------------------------------------------------------
# Bus side
#------------------------------------------------------------------------------
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 $inputs
set_input_delay -clock clk -max [expr {0.4 * $clk_period}] $inputs
set_input_delay -clock clk -min 1.0 $inputs

#------------------------------------------------------------------------------
# Analog side
#------------------------------------------------------------------------------
# The level shifters have no clock. Every pin settles within 40 ns of its
# edge, so a new tap is closed well before the old one opens a clock later.
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

#------------------------------------------------------------------------------
# Electrical limits
#------------------------------------------------------------------------------
set_max_fanout 8 [current_design]
