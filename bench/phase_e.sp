figslope whole circuit: start and stop free-running at clk's period, 1.5 ns apart, at two fixed phases
* Start 3.315 ns and then 1.09 ns after clk's source edge (see bench/phase_body.sp): phases that
* the core phase sweep puts where the stop latch fires at release and in the middle of the band
* that locks at ss_cold, with clear's fall at the core taken 0.77 ns after clk's source edge. The
* whole circuit converts at both (doc/failures.rst, "Free-running pins at a fixed phase").
.param interval=1.5n phase_a=3.315n phase_b=1.09n
.include bench/phase_body.sp
.end
