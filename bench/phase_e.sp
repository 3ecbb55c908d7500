figslope whole circuit: start and stop free-running at clk's period, 1.5 ns apart, at two fixed phases
* Start 3.315 ns and then 1.09 ns after clk's source edge (see bench/phase_body.sp). At ss_cold the
* first puts the stop edge where the stop latch is last reset before it fires at release. The
* second is a start that the arming guard drops, which earlier latches also found 2 ns away, so
* that every conversion aborted (core phase sweep, doc/failures.rst).
.param interval=1.5n phase_a=3.315n phase_b=1.09n
.include bench/phase_body.sp
.end
