figslope whole circuit: start and stop free-running at clk's period, 1.5 ns apart, at two fixed phases
* Start 1.2 ns and then 3.33 ns after clk's source edge (see bench/phase_body.sp): at ss_cold the
* first start edge comes just after the arming guard ends and is caught a few ps late, and the
* second stop edge is one that the stop latch resets (core phase sweep, doc/failures.rst).
.param interval=1.5n phase_a=1.2n phase_b=3.33n
.include bench/phase_body.sp
.end
