# ----------------------------------------------------------------------------
# constraint.sdc  BIST at 50 MHz against the macro's pin timing
# ----------------------------------------------------------------------------
current_design husla_bist

# Clock
set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# Derates of 5 percent
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# Input drive
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# One macro input as load
set_load 0.010 [all_outputs]

# The macro takes the same CLK at the port, so the port delays count from the
# ideal clock edge. The budgets are those of the macro model, with D hold and
# Q access from the Husla datasheet, section 3 (Timing).

# CS and WE are checked for setup against the falling edge at which the macro
# samples them, and for hold against the rising edge of their access.
set_output_delay -clock clk -clock_fall -max 1.0 [get_ports {cs we}]
set_output_delay -clock clk -min -0.3 -add_delay [get_ports {cs we}]

# A setup and hold
set_output_delay -clock clk -max  1.0 [get_ports {a[*]}]
set_output_delay -clock clk -min -1.0 [get_ports {a[*]}]

# D setup and hold
set_output_delay -clock clk -max  1.0 [get_ports {d[*]}]
set_output_delay -clock clk -min -2.0 [get_ports {d[*]}]

# Q access and hold
set_input_delay -clock clk -max 8.0 [get_ports {q[*]}]
set_input_delay -clock clk -min 2.0 [get_ports {q[*]}]

# DONE, PASS and FAIL get a 2 ns output budget only, since the tester reads
# them a cycle after they settle.
set_output_delay -clock clk -max 2.0 [get_ports {done pass fail}]
set_output_delay -clock clk -min 0.0 [get_ports {done pass fail}]

# rst_n is set as a false path, because it only clears the reset
# synchroniser, whose two stages time its release.
set_false_path -from [get_ports rst_n]
