current_design vecmod_logic

set period 50.0
set budget [expr {0.2 * $period}]

# CLOCK
create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# PORTS
# The analog neighbour leaves a fifth of the period on each side of the logic.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]
set_input_delay -clock CLK -max $budget $inputs
set_input_delay -clock CLK -min 0.0 $inputs
set_output_delay -clock CLK -max $budget [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]
