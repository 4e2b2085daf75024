# ------------------------------------------------------------------------------
# constraint.sdc   timing constraints of the swing_seq sequencer
# ------------------------------------------------------------------------------

current_design swing_seq

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------

# The tester pins (clk, rst_n, test_en, start) arrive through input buffers
# of about the strength of sg13g2_buf_4. The comparator returns cmp from its
# own small down-shifter, taken as sg13g2_buf_2.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n test_en start}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports cmp]

# code and done run to the tester pads and the ladder's level shifters
# (50 fF with the wire), cmp_clk and det_rst to one level shifter each (20 fF).
set_load 0.050 [get_ports {code[*] done}]
set_load 0.020 [get_ports {cmp_clk det_rst}]

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------

# Tester inputs change between 0.5 and 3.0 ns after the clock edge at the pin.
set_input_delay -clock clk -max 3.0 [get_ports {rst_n test_en start}]
set_input_delay -clock clk -min 0.5 [get_ports {rst_n test_en start}]

# cmp settles at most 4.0 ns after the edge that raised cmp_clk (level
# shifter, comparator decision and down-shifter), and holds at least 1.0 ns
# after the following edge.
set_input_delay -clock clk -max 4.0 [get_ports cmp]
set_input_delay -clock clk -min 1.0 [get_ports cmp]

# The level shifters and pad drivers take up to 2.0 ns of the next cycle.
set_output_delay -clock clk -max 2.0 [get_ports {code[*] done cmp_clk det_rst}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] done cmp_clk det_rst}]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
