# CLOCK
create_clock -name clk -period 4.0 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT LOADS
set async_inputs [get_ports {started stopped crossed stop_first sleep rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $async_inputs
set_load 0.01 [all_outputs]

# OUTPUTS
# code, valid, over, early and ready are taken on the next rising edge of clk outside the macro,
# which is left a quarter period. clear and sleep_flag drive the core, which has no clock, and
# take the same budget.
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# clear's delayed fall is launched by the falling edge of clk. It gets the same budget from
# that edge, through a virtual clock half a period behind clk, and is kept out of the checks
# against the rising edge, which would leave it half a period.
create_clock -name clk_half -period 4.0 -waveform {2.0 4.0}
set_output_delay -clock clk_half -max 1.0 [get_ports clear] -add_delay
set_output_delay -clock clk_half -min 0.0 [get_ports clear] -add_delay
set_false_path -rise_from [get_clocks clk] -to [get_clocks clk_half]
set_false_path -fall_from [get_clocks clk] -through [get_ports clear] -rise_to [get_clocks clk]

# ASYNCHRONOUS INPUTS
# started, stopped, crossed and stop_first come from the core at any phase of clk and are
# taken only by the first stage of a two-register synchroniser. The wire to that stage is
# bounded to half a period, so most of the period is left for the stage to resolve.
# The zero input delay only gives these paths a start clock, so none is left unconstrained.
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay -ignore_clock_latency 2.0 -from [get_ports {started stopped crossed stop_first}]
set_false_path -hold -from [get_ports {started stopped crossed stop_first}]

# sleep and rst_n set or clear registers without the clock. On the first edges after release
# sleep_meta is still high, so every register that they hold loads its held value again, but
# for the synchronisers' first stages, which are built to settle. The release therefore needs
# no recovery margin against clk. The bound of one period keeps the set of clear and
# sleep_flag fast.
set_max_delay -ignore_clock_latency 4.0 -from [get_ports {sleep rst_n}]
set_false_path -hold -from [get_ports {sleep rst_n}]
