figslope whole circuit: start and stop free-running at clk's period, 1.25 ns apart, at two fixed phases
* Start 3.07 ns and then 0.95 ns after clk's source edge (see bench/phase_body.sp): at ss_cold the
* stop edge before clear's fall is the latest that the stop latch still resets, and the start
* edge comes where the arming guard ends (core phase sweep, doc/failures.rst).
.param interval=1.25n phase_a=3.07n phase_b=0.95n
.include bench/phase_body.sp
.end
