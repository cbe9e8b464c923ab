# Leesteer I/Q logic constraints

current_design leesteer_iq_logic

# Clock
create_clock -name clk -period 20.0 [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X -input_transition_rise 0.1 -input_transition_fall 0.1 [get_ports clk]

# Derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Code from the outside source
# The source launches code on the falling clk edge through a kit buf_1, 0.14 ns into 5 fF at the
# slow corner. The clk pin's own buf_4 is slower, but is given no credit.
set code_inputs [get_ports {code_i[*] code_q[*]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X -input_transition_rise 0.1 -input_transition_fall 0.1 $code_inputs
set_input_delay -clock clk -clock_fall -max 0.2 $code_inputs
set_input_delay -clock clk -clock_fall -min 0.0 $code_inputs

# Power-down
set_driving_cell -lib_cell sg13g2_buf_1 -pin X -input_transition_rise 0.1 -input_transition_fall 0.1 [get_ports pd]
# pd is asynchronous, asserting through the flops' reset pins, and the two-flop synchroniser retimes its release
set_false_path -from [get_ports pd]

# Input format
# twos is static and may change only while pd is asserted, so it is not timed.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X -input_transition_rise 0.1 -input_transition_fall 0.1 [get_ports twos]
set_false_path -from [get_ports twos]

# Selects into the switch drivers
# Each driver latch opens on the falling clk edge, and its select inverter (the output stage of
# a kit buf_1, under 0.14 ns at slow) must settle before then, so 0.3 ns is kept before the edge.
# The latch closes one clock NAND after the rising edge, about 30 ps at fast (the register's
# 130 ps clock-to-output less driver_check's 102 ps hold margin), so the selects must hold 0.15 ns.
set selects [get_ports {sel_i[*] sel_q[*]}]
set_output_delay -clock clk -clock_fall -max 0.3 $selects
set_output_delay -clock clk -min -0.15 -add_delay $selects

# Load of one kit buf_1 input, the largest of the three corners (2.47 fF at fast)
set_load 0.0025 $selects
