current_design fd_ctrl

# clock
create_clock -name CLK -period 2.0 [get_ports CLK]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 [all_outputs]
# CLKEN carries 8 fF of route and the gates of fd_srlatch and fd_clkbuf
set_load 0.017 [get_ports CLKEN]

# outputs to the analog blocks
# Every output is launched on a falling edge. fd_clkbuf samples CLKEN on the next falling edge of
# CLK, so CLKEN gets a whole period less 0.15 ns for the sampler's setup, which is 0.09 ns at
# ss_cold. Its sampler is shut while CLK is low, so CLKEN may change right after the launch edge.
set_output_delay -max 0.15 -clock CLK -clock_fall [get_ports CLKEN]
set_output_delay -min 0.0 -clock CLK -clock_fall [get_ports CLKEN]
set_output_delay 0.2 -clock CLK [get_ports {DIVEN SEL[*] CB[*]}]

# The divider is not read until CLKEN starts the comparator 512 cycles after DIVEN, so DIVEN, SEL
# and CB get four cycles instead of half of one. Four keeps them well bounded.
set_multicycle_path -setup 4 -to [get_ports {DIVEN SEL[*] CB[*]}]
set_multicycle_path -hold 3 -to [get_ports {DIVEN SEL[*] CB[*]}]

# asynchronous inputs
# EN and PORB are asynchronous to CLK. Every path from them, to the clears and to the clock gate,
# is bounded to one period, so that all flops are out of clear before the synchronizer passes a
# 1 on. Removal is not timed, because there is no edge of CLK to hold against. A release close
# to an edge is harmless: every flop but the synchronizer's first stage holds its cleared value
# on that edge, because the LFSR shifts in zeros while DIVEN is low.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports {EN PORB}]
set_false_path -hold -from [get_ports {EN PORB}]

# THR is static and reaches only SEL and CB, so it gets their four cycles.
set_max_delay 8.0 -from [get_ports {THR[*]}]
set_false_path -hold -from [get_ports {THR[*]}]
