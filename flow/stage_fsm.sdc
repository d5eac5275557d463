current_design stage_fsm

# CLOCK
set period 30517.578
create_clock -name CLK -period $period [get_ports CLK]

# The clock reaches the registers through clock_gate (sg13g2_lgcp_1). OpenSTA propagates CLK
# through its CLK to GCLK arc and checks PD at its GATE pin, so no generated clock is declared.

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ENVIRONMENT
set inputs [list [get_ports RST_N] [get_ports PD] [get_ports CS]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports CLK]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

# PORT BUDGETS
# Inputs may settle up to a third of the period after the rising edge, which still leaves
# CS 5 us before it is sampled on the falling edge. The outputs drive level shifters and
# switches that must see the new code within a third of the period. The minimum delays are
# 0, so that an input or output that changes right at the edge is still held.
set_input_delay -clock CLK -max [expr {$period / 3}] $inputs
set_input_delay -clock CLK -min 0 $inputs
set_output_delay -clock CLK -max [expr {$period / 3}] [all_outputs]
set_output_delay -clock CLK -min 0 [all_outputs]
