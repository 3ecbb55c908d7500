figslope whole circuit: start and stop free-running at clk's period, 1.25 ns apart, at two fixed phases
* Start 2.975 ns and then 2.995 ns after clk's source edge (see bench/phase_body.sp).
.param interval=1.25n phase_a=2.975n phase_b=2.995n
.include bench/phase_body.sp
.end
