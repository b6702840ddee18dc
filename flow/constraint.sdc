# Encoder constraints

current_design encoder

set clk_period 5.0

# Clock from the clock generator
create_clock -name cko -period $clk_period [get_ports cko]
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y [get_ports cko]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Comparator outputs
# A capture stage changes t[k] only for a decided latch, from LE rising
# until its gates settle after LE falls. cko follows LE's fall by a delay
# gate, and the capture bench (capture row, ss_hot) puts the last change of
# t at least 0.34 ns before the next cko edge, so t settles 4.66 ns after the
# launching edge. Only an input within about 0.2 uV of a threshold can still
# be changing at the edge; the register then takes either value, which is
# why t is registered before it is encoded. LE rises at least 1.9 ns after
# cko at the fastest corner, with a 45 % clock too, so t holds for 1 ns.
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {t[*]}]
set_input_delay -max 4.66 -clock cko [get_ports {t[*]}]
set_input_delay -min 1.0 -clock cko [get_ports {t[*]}]

# Code outputs, a fifth of the period kept for the outside
set_output_delay -max [expr {0.2 * $clk_period}] -clock cko [get_ports {d[*]}]
set_output_delay -min 0.0 -clock cko [get_ports {d[*]}]
set_load 0.01 [get_ports {d[*]}]

# Reset
# rst_n is asynchronous to cko and only clears the two registers, so its
# release is not timed. A release close to a cko edge can cost one code.
set_false_path -from [get_ports rst_n]
