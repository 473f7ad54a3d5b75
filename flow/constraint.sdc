# SAR control constraints

current_design sar_ctrl

# Bench clock
set period 71.43
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Derate cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Comparator decision
# The latch fires on the falling edge and holds dec in its SR stage, so dec is
# timed from that edge and may take up to 25 ns to resolve at 1 mV, the limit of
# the comparator_delay row (22.1 ns at ss_cold on the drawn core).
set_input_delay -clock clk -clock_fall -max 25.0 [get_ports dec]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports dec]

# Analog controls and result
# The array moves and the preamplifier settles right after the rising edge, so
# every registered output must switch within 5 ns of it.
set registered_outputs [get_ports {sample en ln rst cmp_en up[*] dn[*] code[*] valid}]
set_output_delay -clock clk -max [expr {$period - 5.0}] $registered_outputs
set_output_delay -clock clk -min 0.0 $registered_outputs

# Power-down
# pd is asynchronous. It clears every register and drives bias_en through gates
# alone. Its release may land on any edge, because the phase registers wait two
# clocks for the synchroniser, so pd is only bounded to reach every register and
# bias_en within 10 ns, and its removal and hold checks are cut. The zero delays
# give the bound its reference at both ports.
set_input_delay -clock clk 0.0 [get_ports pd]
set_output_delay -clock clk 0.0 [get_ports bias_en]
set_max_delay -ignore_clock_latency -from [get_ports pd] 10.0
set_false_path -hold -from [get_ports pd]
