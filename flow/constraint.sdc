# Encoder constraints

current_design encoder

set clk_period 5.0

# Clock from the clock generator
create_clock -name cko -period $clk_period [get_ports cko]
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y [get_ports cko]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Comparator outputs
# The capture latches change t[7:1] only while LE is high. LE rises about
# 2.4 ns after cko at every corner, and a 5 mV decision takes up to 1.5 ns
# more (overdrive row, ss_hot), so t settles 3.9 ns after the launching
# edge for 5 mV and more. A smaller overdrive can settle as late as LE
# falling, just before the next cko edge, which is why t is registered
# before it is encoded. t holds at least 2.4 ns after cko, so 1 ns is a
# safe hold budget.
set_driving_cell -lib_cell sg13g2_nor2_1 -pin Y [get_ports {t[*]}]
set_input_delay -max 3.9 -clock cko [get_ports {t[*]}]
set_input_delay -min 1.0 -clock cko [get_ports {t[*]}]

# Code outputs, a fifth of the period kept for the outside
set_output_delay -max [expr {0.2 * $clk_period}] -clock cko [get_ports {d[*]}]
set_output_delay -min 0.0 -clock cko [get_ports {d[*]}]
set_load 0.01 [get_ports {d[*]}]

# Reset
# rst_n is asynchronous to cko and only clears the two registers, so its
# release is not timed. A release close to a cko edge can cost one code.
set_false_path -from [get_ports rst_n]
