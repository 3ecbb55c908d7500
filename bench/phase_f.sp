figslope whole circuit: start and stop free-running at clk's period, 1.5 ns apart, at two fixed phases
* Start 1.2 ns and then 3.33 ns after clk's source edge (see bench/phase_body.sp): phases that
* the core phase sweep puts just after the arming guard and where the stop latch fires at
* release, with clear's fall at the core taken 0.77 ns after clk's source edge.
.param interval=1.5n phase_a=1.2n phase_b=3.33n
.include bench/phase_body.sp
.end
