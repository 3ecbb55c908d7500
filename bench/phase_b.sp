figslope whole circuit: start and stop free-running at clk's period, 1.25 ns apart, at two fixed phases
* Start 2.745 ns and then 2.68 ns after clk's source edge (see bench/phase_body.sp).
.param interval=1.25n phase_a=2.745n phase_b=2.68n
.include bench/phase_body.sp
.end
