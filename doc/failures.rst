Design failures
===============

Each entry gives what failed, the cause and the fix. Figures come from ``signoff sim
signoff/figslope.toml BENCH --corner tt`` on schematics unless another run is named.

Open misses
-----------

These limits and aims are still missed and stand in signoff/pending with their best figures. The
whole-circuit figures come from ``.ci/run`` on a clean clone of commit 433cfbb, with the drawn
core extracted into the whole-circuit benches; the others from the run named.

.. list-table::
   :header-rows: 1

   * - Row
     - Best figure
     - Attempts recorded
   * - stretch_mismatch and intercept_mismatch (extracted)
     - 12 of 30 samples without a crossing at 0.1 ns at ff_hot; intercept 89.2 to 204.6 ps at
       ss_cold (stretch met at tt and ss_cold, intercept at tt)
     - two for the spread (below, "Spread of the stretch factor over mismatch"); ramp1's pedestal
       at four widths (below, "Ramp1's pedestal and the comparator's delay")
   * - phase_sweep at 1.5 ns, ss_cold (crossings/figslope.toml)
     - 21 phases locked with no code, two more at -18.5 and -15.3 ps
     - nine (below, "Free-running pins at a fixed phase"); the last three released the stop
       latch later and missed the supply current at 4 MS/s
   * - bias_wake at ff_hot
     - 50.6 ns against 45 ns
     - three (below, "Wake of the source gate")
   * - sources at the R and C crossings (outside CI)
     - 15.7 mV margin and ratio 15.68 at ss, R low; ratio 16.119 at ff, R high
     - four (below, "Source current over the resistor corner")
   * - jitter (stretch row)
     - 7.99 ps at tt, 6.65 ps at ss_cold, 10.84 ps at ff_hot, against 5 ps (schematic)
     - three (below, "Jitter estimate"); the filter of attempt 3 reads 2.75 to 3.87 ps and was
       not kept
   * - I1's window within 20 ps of dT (project's row i1_window)
     - +3.0 to +7.0 ps at tt, +32.0 to +56.8 ps at ss_cold, -20.1 to -36.5 ps at ff_hot (model
       bench, pedestals fitted apart)
     - seven (below, "I1's window on the drawn core")
   * - ramps meeting at most 5 ns after 129 dT, comparator's delay at most 8 ns at ss_cold
       (ramps_meeting, comparator_delay_drawn)
     - 7.41 ns and 11.37 ns at ss_cold (``signoff run signoff/core.toml``)
     - four widths of ramp1's switch; three comparator stage changes on the row-placed drawing
       (below, "Comparator on the drawn core")
   * - short_codes at ff_rc_high (crossings/figslope.toml, outside CI)
     - 0.1 and 0.12 ns read over (missing_codes 2)
     - three (below, "Short intervals with R and C high at ff")
   * - core area 20,000 um2, wiring of s1a, s1b and out2 at most 15 fF, ramps' wiring 8 to 1
       within 0.5% (core_area, comparator_wiring, ramp_wiring_ratio)
     - 32,623 um2; 19.37, 17.73 and 15.06 fF; 7.37 (below, "Ramp1's drift and the ballast")
     - one drawing; the ratio is set apart from 8 on purpose

Current ratio of the source units
---------------------------------

- Failed: with the eight units (W=6 L=3) in one n-well at VDDA, four in series carried 1/4.30 of
  a unit instead of 1/4, so I1/I2 was 17.2 and the stretch factor about 138.
- Cause: the kit's BSIM4 model does not telescope a stack of equal devices into one long device.
  A single W=6 L=12 device gave 1/4.24 of a unit, and four units with separate wells 1/3.71.
  The error was the same within 0.4% at tt, ss_cold and ff_hot.
- Fix: units of W=6 L=2, with the lower two of the series four in a well of their own tied to
  their upper source. The stack then carries a quarter of a unit within 0.3% at all three
  corners. Only L = 2 um lands there: the same split gave 1/3.93 at L = 3 um.
- Later the units became W=6 L=3 with other ties (below, "Current ratio at the steering drains").

Charge reservoir on the steering node
-------------------------------------

- Failed: a 70 fF NMOS capacitor on s1, meant to hold the node still while the pair switches,
  moved the stretch factor from 128.3 to 123.6.
- Cause: s1 follows ramp1 by a few percent through the cascode's finite gain, so the capacitor
  takes a current that ramp1 should get, and ramp2's node has no matching capacitor.
- Fix: the capacitor was removed. The steering gates are made to switch together instead (below).

Short intervals bent the line
-----------------------------

The ideal crossing of the two ramps was measured for the ten intervals of the convert bench with
sources, caparray and resetsw alone (a scratch deck of the sources bench). Five attempts:

1. Dump gate one inverter behind the ramp gate: deviation -18.6 ps at 0.1 ns. The pair broke before
   making at stop, s1 jumped by up to 0.28 V and had not settled when a short interval ended.
2. Cross-coupled NOR for make-before-break at both edges: -36 ps at 0.2 ns. The dump gate's pulse
   is shorter than the ramp gate's by the overlap, so at 0.1 to 0.2 ns it never reached the rail.
3. Cross-coupled NANDs: -29 ps. The overlap came out at 70 ps, too long for 0.1 ns.
4. Both gates from one NAND, one through a pass gate and one through an inverter: -14 ps. The
   latch outputs rose in 110 to 150 ps, so the NAND's output had not settled before the stop edge.
5. Stronger latch output stage, the latch loads split into timed and buffered copies with equal
   loads on both latches, and a faster NAND: -6.5 ps at 0.1 ns and 6.5 ps worst.

With ideal complementary 20 ps gate pulses the same analog path gives 3.5 ps, so the remaining
bend comes from the gate drive. Every logic PMOS of the sources block is L = 0.18 um (next entry),
which costs speed.

The whole circuit then gives 6.3 ps at tt and 4.3 ps at ff_hot, but 20.4 ps at ss_cold against the
limit of 15 ps (``signoff sim signoff/figslope.toml convert`` at each corner). The gates are
slower there and the bend at 0.1 to 0.2 ns comes back. This miss stands in signoff/pending; the
five attempts above were all made at tt.

Leakage in power-down
---------------------

- Failed: at ff_hot a pfet_01v8 of L = 0.15 um leaks about 107 nA per um when off with the full
  supply across it. The steering pairs and their ramp2 replicas alone would have drawn several uA
  with source_gate pulled to VSSA, and every logic gate of the block a few hundred nA.
- Fix: the ramp reset switches and two new dump switches open in sleep, so ramps and dump nodes
  float up to VDDA and no steering device sees a voltage. Logic PMOS are L = 0.18 um (6 nA per um).
  The sleep bench reads 0.058 uA at ff_hot.

Edge latch keepers
------------------

- Failed: after the logic PMOS went to a longer channel, the master node of the edge latch stopped
  at 0.47 V and the latch never fired.
- Cause: the keeper NMOS (W=0.42 L=1) was as strong as the two PMOS in series that set the node.
- Fix: keepers of L = 4 um (NMOS) and L = 2 um (PMOS).

Stretch factor below 129
------------------------

- Failed: the whole core gave 126.7 at tt, and the mismatch run's mean minus three sigma was
  122.5 against the limit of 123.84.
- Cause: ramp1's comparator input is off while ramp1 charges and loads it with about 6 fF, while
  ramp2's conducts and is bootstrapped, so ramp2 carried less than eight times ramp1's parasitics.
- Fix: a 17 fF MIM replica on ramp2, sized on the mismatch bench at tt (22 fF gave a mean of
  129.5). The spread of the stretch factor (sigma 1.5, about 1.2%) is larger than the 0.7% that
  the plan's mirror budget implies.
- Later: the comparator's load on ramp1 turned out not to matter (its charge comes back by the
  crossing), and the replica was removed when the causes were fixed (below, "Current ratio at
  the steering drains").

Comparator
----------

- Gain of 6 to 12 ahead of the output gave 8 to 11 ns of delay, because the short input pairs have
  a low output resistance. The second stage is cascoded, with its gain set by a resistor.
- The second stage's pair went into triode at ff_hot with its cascodes' bodies at VDDA. The
  cascodes now sit in the pair's well.
- The first stage did not settle in 25 ns of auto-zero after an over-range conversion (8 ns time
  constant). Loads and storage capacitors were cut to 30 kohm and 85 fF (2.6 ns).
- ibias took 14 ns to recover from the tails' kick at the end of auto-zero, with 2.8 pF of L = 2
  mirror gates on it. All mirrors are now L = 1 um.
- An output stage referenced to a replica tripped early at ff_hot through DIBL. It was replaced by
  a third stage auto-zeroed with the others.
- The output hold after auto-zero ended after 0.3 ns, because its timing capacitor was an NMOS gate
  with almost no capacitance at 0 V. It is a MIM capacitor with the switch on the supply side.
- 70 uA flowed in sleep through a pull-up into the third stage. Its node is now pulled low.
- Sleep current was 0.35 uA at ff_hot from L = 0.15 um PMOS. Those off in sleep are L = 0.3 um.

Bias
----

- The start-up's weak pull-up was too slow for a 10 ns supply ramp, so the diode was released with
  no sink current and source_gate rose to 1.4 V. A MIM to VDDA now holds the detector node, and the
  release waits for it.
- Injecting by shorting the two mirror gates stalled the core at ss_cold for 30 ns. The PMOS mirror
  gate is pulled to VSSA instead.
- Sleep current was 0.12 uA at ff_hot from L = 0.15 um PMOS. The PMOS that are off in sleep are
  L = 0.5 um.
- I1 was 27 uA at first. The resistor went from l = 40 um to l = 28.4 um.

Jitter estimate
---------------

- Failed: the jitter bench estimates 10.95 ps rms at tt, 11.9 ps at ss_cold and 9.3 ps at ff_hot,
  against 5 ps (a stretch row, so nothing is gated).
- Cause: about 1.1 mV rms of noise on source_gate from 1 to 100 MHz, almost all from the beta
  multiplier core, reaches source_gate through the diode's sink. The 190 ns window of ramp2
  averages it out but the 1.5 ns window of ramp1 does not, so only the part below about 1 MHz
  cancels between I1 and I2. The sources (1.3 ps), the comparator (0.85 ps) and kT/C (under 1 ps)
  are within the plan's budget.
- Attempt 1: the threshold-referenced sink of the bias block (for the corner spread) moved the
  estimate to 7.93, 6.60 and 10.75 ps at tt, ss_cold and ff_hot (``signoff run``). A variant
  with one copy per branch saved 10.5 uA but read 11.43 ps at tt and was not kept. The noise
  on source_gate is about the same as before; at ff_hot I1 is lower, so it is a larger share.
- Attempt 2: a low-pass between the reference diode and the source units' gates, a
  res_high_po of about 110 kohm with the units' own gate capacitance (a pole near 1.5 MHz),
  shorted by an NMOS bypass from power-down until a timer runs out. The timer is a 120 fF MIM
  charged by a copy of the diode's current and discharged by two sink units in series, so it
  runs only once the diode carries nearly the sink's current, and a charge dummy takes back what
  the bypass leaves on the gates. The estimate fell to 2.76, 2.45 and 3.88 ps at tt, ss_cold and
  ff_hot, but bias_wake rose to 46.3, 41.5 and 55.3 ns (42.7, 40.4 and 50.6 before), as the
  timer's copy device and the bypass's resistance slowed the gates' wake by about 3.5 ns. Not
  kept.
- Attempt 3: the bypass moved to the diode's drain, widened to W = 4 and gated by a NOR of the
  timer and the power-down clamp, with a smaller timer copy. The estimate read 2.75, 2.44 and
  3.87 ps and bias_wake 39.96, 36.08 and 48.33 ns, better than before at every corner (startup
  and jitter at each corner, schematic). It was not kept for three reasons. The turn-off of the
  bypass, 220 to 330 ns after release at tt, kicks I1 by 0.2 to 0.3%, and at 1380 to 1400 ns,
  where the startup bench takes the final value, I1 of the woken instance still stood 0.20 to
  0.27% above the supply-ramped one's, so bias_wake is read against a level that has not
  settled. Small changes of the bypass's width, its capacitor or its pull-down length moved
  bias_wake between 38 and 240 ns (a kick past 0.5%), and the timer runs on the difference of
  two currents of about 0.4 uA, so no mismatch run has shown that the samples stay clear of
  that edge. The sources, sleep and wake benches were not run on it.

Comparator offset at the slow corner
------------------------------------

- Failed: over 30 mismatch samples at ss_cold the residual offset had a sigma of 0.714 mV against
  0.67 mV (``signoff sim signoff/figslope.toml comparator --corner ss_cold --samples 30``). Seven
  samples reached 2 to 4 mV and took 7.5 to 11 ns to decide.
- Cause, found by a run: the second stage's tail, first suspected, was not it. The third stage's
  NMOS auto-zero switch passes the trip level (0.75 V at ss and 0 C) only in subthreshold. Where
  out2's fall early in auto-zero dragged g3 below its trip, g3 crept back at about 1.5 mV/ns and
  was still short after 25 ns.
- Fix: a PMOS switch (L = 0.3 um, for leakage at ff_hot) beside the NMOS one. Sigma is now
  0.084, 0.105 and 0.292 mV at tt, ss_cold and ff_hot, and 0.278 mV at ff with 1.62 V and
  0.199 mV at ss and 105 C.

Current ratio at the steering drains
------------------------------------

The sources bench gave I1/I2 = 15.69 at tt, 15.71 at ss_cold and 15.50 at ff_hot, and a 17 fF
MIM on ramp2, sized at tt, brought the stretch factor to 129 there only. Runs on copies of the
sources bench's deck split the error:

- s1 moved 6.3 mV while ramp1 moved 49 mV, a cascode gain near 8 for W=2 L=0.15. About 15 fF on
  s1 (four unit drains and wiring) then took 0.49 uA, 1.2% of I1, from ramp1.
- XR2 carried 0.9% more than the stack supplied. With the eight off ramp2 replicas removed the
  excess was gone and the ratio was 16.07. Their DC leakage is femtoamps to picoamps at every
  corner, so the excess is charge circulating through their drain junctions to the s2 well,
  which the units never supply. The bench now takes the ratio from the units' own currents.
- The units' own ratio was 15.95: the stack of four does not telescope in the kit's model.

Attempts:

1. Cascodes W=4 L=0.3, XR2 W=0.42 L=0.3, units W=6 L=3 with XU6's well on n5, XU7's on VDDA and
   XU8's on n6 (chosen from a DC search of all 24 well ties at the three corners), MIM replica
   removed: drain ratio 15.91, 15.82 and 15.78. Convert gave a stretch factor of 129.24 at tt,
   130.91 at ss_cold and 127.19 at ff_hot.
2. XR2 at XR1's current density (W=0.42 L=0.5): no change worth having (15.90, 15.82, 15.72),
   which led to the split above.
3. Ratio from the units: 16.03, 16.03 and 15.90. With the narrower bias current the units at
   ss_cold had 48 mV of margin and a ratio of 15.83, so the cascodes became W=4 L=0.25 and XR2
   W=0.42 L=0.42: 16.04, 15.94 and 16.08, every sources row met
   (``signoff sim signoff/figslope.toml sources``).

Spread of the stretch factor over mismatch
------------------------------------------

- Failed: mean +-3 sigma of 30 samples was 124.87 to 134.65 at tt against 123.84 to 134.16,
  sigma 1.26%, after the units grew from 12 to 18 um2 (``signoff sim signoff/figslope.toml
  mismatch --corner tt --samples 30``).
- Cause, found by runs: the two extreme samples carried I1 of 51 and 30 uA and unit ratios of
  15.57 and 16.29. Ten seeded copies of the sources deck gave I1 from 19.6 to 57 uA; with the bias
  block replaced by an ideal 40 uA in a scratch copy, the units alone gave a ratio sigma of 0.68%.
  The beta multiplier's small devices set I1's spread, and the stack's ratio follows I1's level
  (16.13 at 30 uA and 15.96 at 52 uA at tt, DC).
- Attempt 2: the bias current held to 37 to 41 uA over the corners, the ratio fixed at its
  causes and the steering drive mended (the entries below). ``signoff run
  signoff/figslope.toml`` then gave 127.93 to 134.02 at tt (met, sigma 0.78%), 126.59 to 134.35
  at ss_cold (sigma 0.99%) and 125.24 to 138.34 at ff_hot (sigma 1.66%). The ten-point fit of
  convert gives 129.68, 128.88 and 129.79, while the two-point means are 130.97, 130.47 and
  131.79: the 0.1 ns conversion still bends. At ff_hot the worst samples pair a stretch factor
  of 135 to 136 with an intercept near -80 ps, so they lose charge at 0.1 ns, where mismatch
  moves the crossover of the narrow-swing steering drive.
- A sink of larger devices cut the bias block's own spread from 16% to 10.6% sigma but slowed the
  wake to 43 to 60 ns, so it was not kept.
- On the extracted core, with the pair's second conversion 50 ns after clear rises (entry "Auto-zero
  after an overdrive"), ``.ci/run`` of commit 64fe770 gave 125.19 to 129.94 at tt (sigma 0.62%)
  and 125.86 to 132.82 at ss_cold (sigma 0.90%), both met, and 117.97 to 128.87 at ff_hot
  (sigma 1.47%), whose mean of 123.4 carries the bend of the short intervals.

Steering cascodes at the fast corner
------------------------------------

- Failed: at ff_hot the cascodes left saturation (margins -75 and -186 mV), with I1 at 62.6 uA,
  29.8 uA at ss_cold.
- Fix: the bias's diode sink now takes two core currents less 1.25 times a weak-inversion
  threshold diode's current, whose resistor current follows 1/R, so I1 is 37.1, 40.8 and 38.9 uA
  at ss_cold, tt and ff_hot (bench sources). The ratio 1.25 sets the temperature slope: 1.2 gave
  -10% and 0%, 1.3 gave -6% and -12% at ss_cold and ff_hot. The cascodes are longer (V1), and the
  margins are now above 300 mV at ff_hot.

Short intervals at the slow corner
----------------------------------

- Failed: 20.4 ps from the best-fit line at ss_cold, 27.3 ps with the longer cascodes of V1.
- Cause: full-swing inverters on the steering gates crossed at mid-supply and left both devices
  of the pair off for 30 to 50 ps at each edge at ss_cold.
- Fix: each gate has an NMOS pull-down and an NMOS pull-up, driven by on1 and on1_d. The pull-up
  stops near VDDA - Vt, which still holds the off device well below threshold, so the gates cross
  near 0.2 V where the pair turns over. A scratch deck of the analog path read 21.8 ps before and
  5.5 to 7.5 ps after at ss_cold, and convert gave 7.15 ps at ss_cold with the W=4 L=0.3
  cascodes.

Sleep current with the pins running
-----------------------------------

- Failed: with start and stop at 250 MHz in sleep, a copy of the sleep bench read 18.9 uA at
  ff_hot, from the latches' clock inverters on VDDA.
- Fix: the first stage of each latch is a NAND of the pin and awake, alike in both latches. The
  sleep bench now drives both pins at 250 MHz and reads 0.022, 0.062 and 0.079 uA at tt, ss_cold
  and ff_hot.

Wake of the source gate
-----------------------

- Failed: bias_wake read 51.0 ns at ff_hot against 45 ns (43.0 at tt, 40.7 at ss_cold) in
  ``signoff run signoff/figslope.toml``, against 18 to 25 ns before the source units grew.
- Cause: the units and the reference diode went from W=6 L=2 to W=6 L=3 for matching, which adds
  half again to the gate capacitance that the diode's excess current must charge at wake.
- Not fixed. The third attempt came with the bias changes under "Source current over the
  resistor corner" (attempts 3 and 4 there): with the injection device at L = 0.75 um and the
  triode bias, bias_wake read 26.4, 44.1 and 43.3 ns at tt, ss_cold and ff_hot, and with the
  wake kick of attempt 4, 37.1, 34.2 and 37.4 ns. Neither bias was kept, so bias_wake stands
  at 50.6 ns at ff_hot.

Runs on a scratch copy of the startup deck with the wake harness alone (schematics, signoff's
start-up file) split the time at ff_hot:

- The last part of the approach is the diode loop's own time constant, about 1.7 pF on the 177 uS
  of the four diode units at 38.6 uA. I1's error falls with 9.5 ns at ff_hot, 8.5 ns at tt and
  8.7 ns at ss_cold.
- ff_hot enters that tail from further away, because source_gate must rise to 0.67 V there
  against 0.38 V at tt and 0.18 V at ss_cold. I1 is still 55% high 10 ns after release at ff_hot,
  against 26% at tt and 12% at ss_cold.
- The diode sink is not settled early either. The beta multiplier overshoots to 3.4 times its
  current after the injection and recovers with about 2.1 ns, and the threshold-referenced sink
  amplifies that error, so the sink is 60% to 90% low from 3 to 8 ns and within 0.5% only after
  17.8 ns (ff_hot), 19.6 ns (tt) and 23.7 ns (ss_cold). The original loop is slow enough that this
  does not show in bias_wake. Any faster drive of source_gate that follows the live sink pushes
  the gate past its working level while the sink is low.

Attempt 2, not kept: a boost that senses the diode's own excess current, so it has no mismatch
step. The diode's drain reaches the release switch through about 97 kohm of res_high_po
(l = 200 um) with a diode-connected NMOS (W=2 L=0.15) across it, and a second NMOS of the same
size, gate on the drain, pushes a copy of the excess into source_gate from a PMOS of four core
copies (W=8 L=0.5 on pmirror). At equilibrium the resistor carries nothing, so the final I1 did not
move (38.569 uA at ff_hot).

- The wake harness alone gave 45.8 ns at ff_hot. I1 fell 10% below its final value at 10 ns while
  the sink was low, and the tail was slower than before, because the resistor lets the drain
  stand above source_gate and the sink's output conductance then takes part of the excess.
- An NMOS across the resistor, closed by a timer (a MIM charged from one core copy after start
  falls), gave 42.1 ns at ff_hot with W=L=14 um, but 53.6 ns with 10 um and 49.7 ns with 18 um.
  I1 still went 12% low at 10 ns. The result rests on the timer landing inside a narrow window,
  so it was not kept, and tt and ss_cold were not run with it.
- A faster drive of source_gate needs a sink that is settled when the drive acts. The core's
  recovery after the injection is the first thing to shorten.

Comparator bias after release
-----------------------------

- The comparator's current took 72 ns after release to come within 1% at ss_cold, because two core
  units slew its mirror gates at about 30 mV/ns. A boost sink now pulls ibias down after release
  until a 0.3 copy of the comparator's diode outruns a 1 uA reference (bench startup prints
  settle_comp_wake_ns: 26.5 ns at tt, 29.8 ns at ss_cold, 22.1 ns at ff_hot).

Wiring of the drawn core
------------------------

- Failed: the first drawing of layout/core.tcl ran every net that reaches two rows up a metal1
  spine right of the rows. The extraction (``signoff extract signoff/core.toml core``) put 60 to
  120 fF on ramp_reset, g2a, g2b, g3 and out2, against the 1 to 10 fF of the schematic
  estimates, and ramp1 sat 17 mV low after the reset opened, which cost 137 ps of I1's window at
  tt (bench ramps of signoff/core.toml, figure window_loss_ps).
- Cause: long tracks to a far spine, and a ramp1 track beside the ramp_reset track (1.75 fF,
  where ramp2, with eight times the capacitance, saw 1 fF).
- Fix: metal4 spines placed near the middle of each net's terminals, the ramps' tracks lowest
  in their channel with VSSA between them and the switching nets, the reset NOR three times
  wider, and the steering drive beside its steering pair at twice its width. A metal4 ballast
  on the VSSA plane beside the array brings ramp2's wiring to eight times ramp1's (7.99 to 8.03
  from the extracted capacitance). ramp_gain then reads 125.4 to 126.5 over the corners.

Comparator on the drawn core
----------------------------

- Failed: with the extracted core, ``signoff sim signoff/figslope.toml convert`` gave INL of
  103, 120 and 347 ps at tt, ss_cold and ff_hot. The short conversions crossed early, at ff_hot
  right after the 5 ns output hold.
- Cause: the drawn wiring on out2, d2a, g3 and o3 slows the second and third stages, and the
  kick of the auto-zero release drives out2 the wrong way. At ff and 105 C the stages took up to
  13 ns to show ramp1 above ramp2 after a 0.1 ns interval. Deleting the extracted capacitance of
  g3, o3, x1 and x2 alone in a copy of the netlist put the crossing back after the ramps met.
- Attempts: a longer hold (10 and 15 ns) still ended before the stages had recovered at ff_hot.
  Moving the second and third stages into one row cut g2a, g2b, g3 and o3 to under 22 fF but
  left out2 near 33 fF. The third stage now runs at 6 uA with an NMOS of L = 0.5 um, and xcc3
  is 35 fF.
- Fix kept: the timed hold is replaced by an arm latch. crossed stays low after the auto-zero
  until the stages have once shown ramp1 above ramp2, so no kick can read as a crossing. The x1
  inverter's PMOS is 0.25 um long, so the stage output at ff_hot reaches its threshold.
- The 0.1 ns conversion at ss_cold still crossed early after this fix (the stages armed on a
  kick and swung back). The kick came from the channels (next entry), not from the comparator.
- Tried and not kept: arming only after a timed wait of about 15 ns (the old hold timer resetting
  the arm latch). The 0.1 ns conversion at ss_cold then crossed 14 ns after the ramps met, but
  at ff_hot the stages showed the ramps' order only while the wait still ran, so that
  conversion never crossed. The wait would have to be longer at ss_cold than at ff_hot by more
  than the timer's own spread gives.

Three more attempts at the comparator's delay followed the fix of the channels (next entry). The
delay is the time from the ramps meeting to crossed, for a 0.1 ns interval on a scratch copy of
the ramps deck of signoff/core.toml (the extracted core, signoff's start-up file). After the
fix of the channels it was 11.2, 15.1 and 6.8 ns at tt, ss_cold and ff_hot with the present
comparator, and 12.0, 15.9 and 9.0 ns once the steering drive was resized (below).

1. Third stage at 12 uA (NMOS W = 4 um) with one auto-zero switch in place of two, and the
   second stage's cascodes at W = 8 um: 10.5, 14.0 and 7.3 ns. Not kept, as the gain was small.
2. A PMOS pair comparing out2 with d2a in place of the AC-coupled NMOS stage, so out2 carries no
   coupling capacitor and nothing with o3's swing couples to it: 7.2, 9.9 and 4.3 ns at 12 uA
   with the second stage's gain near 5. Its own offset is not stored, and comparator_offset
   (``signoff sim signoff/figslope.toml comparator``) read 1.0 mV sigma at tt with W = 8 um,
   and 0.62, 0.47 and 1.34 mV at tt, ss_cold and ff_hot with W = 16 um and a gain near 6.5,
   against 0.67 mV. Not kept.
3. The same pair with its reference side stored on a capacitor to d2a and auto-zeroed from o3.
   o3's swing couples back into the stored node, and with the short pair's output resistance
   the stage's gain stayed below 5 at ff_hot: o3 fell only to 0.33 V for a 0.1 ns interval and
   the output never armed. Not kept.

A faster comparator on the drawn core needs more than a stage change: out2 carries 28 to 33 fF
of wiring against a 62 to 75 kohm load, and s1a and s1b about 50 fF against 23 kohm.

Couplings of the drawn channels
-------------------------------

- Failed: the 0.1 ns conversion at ss_cold crossed 6.9 ns after start in ``signoff run
  signoff/figslope.toml`` (function 9.325 LSB, stretch 138.1, linearity 255.7 ps there).
- Cause, found by probing the extracted ramps deck: the metal4 spines of start_q and stopped_b
  ran 1.9 um from those of s1a and s1b over 130 um, which put 5.9 and 4.9 fF of latch output on
  each storage node. The start and stop edges moved s1a and s1b by 130 mV together and 70 mV
  apart, and the stages armed on that kick and then swung back.
- Fix: in each channel the comparator's high-impedance nodes take the tracks just above ramp1,
  VSSA and ramp2, with VDDA and an empty pitch between them and the switching nets, and their
  spines keep 6 um from the spines of other nets. The extraction has no latch output on s1a or
  s1b, and the 0.1 ns conversion at ss_cold now crosses 15.1 ns after the ramps meet.
- Tried and not kept: the same rule for the sources' common-source and stack nodes (s1, s2, n5
  to n7, source_gate). It removed on1_d's 4 fF on s1, and the bend of the short intervals at
  ff_hot with it (linearity 6.0 ps there), but linearity read 39.7 ps at ss_cold and 17.4 ps at
  tt and function 9.69 LSB at ss_cold (``signoff sim signoff/figslope.toml convert``, extracted).
  With s1 alone apart from the switching nets, on1_d moved next to s2 (5.2 fF), and ss_cold read
  24.8 ps and 10.16 LSB. Not kept either.

Steering drive on the drawn wiring
----------------------------------

- Failed: with the channels fixed, the 0.1 ns conversion at ss_cold crossed 5.5 ns earlier than
  the line through the others (linearity 42.4 ps, ``signoff sim signoff/figslope.toml
  convert``, extracted).
- Cause: the I1 steering NAND drives about 30 fF of drawn wiring on on1_b, and stopped_b carries
  about 40 fF, so at ss_cold a 0.1 ns pulse on gate_ramp1 stays a runt. The ramp deck with the
  comparator left out of the figure (ramps meeting less 129 dt) read 14.1 ns at 0.1 ns against
  19.1 to 20.3 ns from 0.15 to 1.5 ns.
- Fix: the steering NAND and its twin on the stop latch at wn = 8, wp = 12 (were 5 and 8) and the
  stopped_b inverter and its twin at wn = 3, wp = 6 (were 2 and 4). The same figure then reads
  16.0 ns at 0.1 ns against 14.0 to 17.0 ns from 0.15 to 1.5 ns, and convert reads linearity
  12.9, 13.7 and 23.4 ps at tt, ss_cold and ff_hot.

Comparator offset at ff with high R
-----------------------------------

- Failed: comparator_offset read 1.56 mV sigma at ff, 1.98 V, 105 C with R and C high
  (``signoff sim crossings/figslope.toml comparator --corner ff_rc_high --samples 10``).
- Cause: the 30 kohm loads left the input pair 22 mV from triode in auto-zero there.
- Fix: 23 kohm loads (l = 26). The same run reads 0.218 mV with the present comparator; the
  three locked corners read 0.096 to 0.218 mV over 30 samples.

Source current over the resistor corner
---------------------------------------

- Failed: at the crossings of passives against transistors (doc/crossings.rst), sources_margin
  read 15.7 mV and current_ratio 15.68 at ss with R and C low, and current_ratio 16.119 with
  bias_wake 58.6 ns at ff with R and C high.
- Cause: the beta multiplier's current follows the resistor corner, 29 uA at ff with high R and
  46.5 uA at ss with low R, and the locked corners never pair them this way.
- Not fixed; four attempts, none kept. The bias of spice/bias.spice is still the beta
  multiplier on res_high_po.

Scratch copies of the sources bench at each crossing (signoff's start-up file), with a DC current
added at the diode's drain, give the window that I1 must stay in: below about 39 uA at ss and
0 C (margin_units_mv 96.5 and current_ratio 15.938 at 37.4 uA, 47.4 mV and 15.798 at 43.4 uA)
and above about 33 uA at ff and 105 C (current_ratio 16.112 at 32.0 uA), whatever R and C do.
A scratch deck of the bias alone with its diode, the eight source units and the comparator's
diode as loads gives I1 within 3% of the sources bench; the attempts were compared on it.

1. The present currents in another mix of the sink reference. Both the threshold resistor's
   current and the core current grow as R falls (39% and 48% from ss_cold to ss with low R), and
   the best mix that held ss with low R to 39 uA left ss_cold at 26.7 uA. Not built.
2. A core with no resistor: a weak-inversion pair degenerated by a triode NMOS whose gate sits on
   a strong-inversion diode. I1 was 0.84 and 1.36 times its tt value at ss_cold and ff_hot, its
   spread over 10 mismatch seeds at tt was 14% to 42% sigma (about 14% for the resistor core),
   and it was still 7% high 180 ns after release. Not kept.
3. XR and XRT as triode NMOS with their gates on awake, XTS at 1.63 times XT. Every sources and
   startup row was met at tt, ss_cold, ff_hot, ss_rc_low and ff_rc_high (``signoff sim
   signoff/figslope.toml`` and ``signoff sim crossings/figslope.toml``, schematics), but I1
   followed VDDA: 37.8, 47.6 and 56.5 uA at 1.62, 1.8 and 1.98 V at tt in the bias deck,
   against 39.3, 41.0 and 42.0 uA with the resistors. At ff, 1.98 V and 0 C it reached 73.2 uA
   and current_ratio read 15.835 (at least 15.888). Not kept, for the supply slope and the new
   miss.
4. As 3, with the triode gates on two NMOS diodes in series fed by a core current (1.26 to
   1.47 V over the corners), the sink mix turned round (XTS at 0.5 times XT), and a wake kick on
   sink_gate from a copy of a source unit. Every sources and startup row was met at the five
   corners above, and at ff, 1.98 V and 0 C (current_ratio 15.935), with bias_wake 34 to 37 ns.
   I1 still rose 20% from 1.62 to 1.98 V at tt, because the core's mirror drains follow VDDA
   and 1.62 V leaves no room to cascode them. Ten mismatch seeds of the bias deck at tt left the
   kick on at rest in three samples (one settled at I1 = 21.9 uA), and I1's spread grew from
   13.4% to 20.5% sigma. Not kept.

A current that is flat over R, temperature and supply at once needs a reference of its own (for
example a bandgap-derived voltage across a ratioed element); none of the four meets
the supply and mismatch as well as the crossings.

Auto-zero after an overdrive
----------------------------

- Failed: model_agreement at ss_cold, 1.16% against 1% (``make model``), with the transistor
  pair of bench/mismatch.sp at 130.57 against 129.05 for the model.
- Cause: the pair's second conversion started 20 ns after clear rose, while ramp2 of the first
  had run 16 ns past ramp1 before the reset. The comparator's auto-zero had not recovered, and the
  1.5 ns conversion decided 17.43 ns after the ramps met against 15.89 ns for the 0.1 ns one. On
  copies of the model's ramps deck at ss_cold a 1.5 ns frame decided 15.88 ns after the meeting
  with 33 ns of auto-zero and 18.26 ns after it with 21 ns.
- Fix: the deck's second start comes 50 ns after clear rises, as at 4 MS/s after a conversion of
  up to 1.25 ns at ss_cold. The pair then reads 129.44 and the model agrees within 0.30%
  (0.14% at tt, 0.34% at ff_hot).
- Later the recovery itself was taken up (entry "Starts soon after clear's fall"): clear is now
  held long enough for the auto-zero, and ready rises after it.

Free-running start and stop
---------------------------

- Failed: in the design review's run (whole circuit on the extracted core at tt, start and stop
  as 250 MHz clocks 1.25 ns apart, start edges 0.2 ns after a clk edge), clear fell between a
  start edge and its stop edge, the stop latch fired first, and every conversion read code 4
  with valid, where 44 is right.
- Cause: the edge latches are released by clear alone, so a stop edge that comes after clear's
  fall and before the next start edge is caught as the end of an interval that has no start.
  Holding the stop latch in clear until start fires was not taken: start_q rises 110 to 150 ps
  after its pin and the stop latch's master then needs 50 to 70 ps, which would lose the 0.1 to
  0.15 ns intervals.
- Fix: an order arbiter in the sources block, cross-coupled NANDs on start_q and stop_q with a
  twin on each output so both latches keep equal loads, raises stop_first when the stop latch
  fired first. The logic then gives no code and no valid, raises early, and moves the fall of
  clear by half a clock, so the next conversion arms between a stop edge and the next start
  edge. Bench freerun feeds both phases (start edges 0.2 and 1.7 ns after clk); bench order
  and the logic bench take start first and stop first at 0.1 ns.

Starts soon after clear's fall
------------------------------

- Failed: free-running start and stop whose phase walked slowly through clear's fall gave a
  stretch factor of 145.42 and a deviation of 66.7 ps at ss_cold, and a start made 1 ns after
  ready was lost at ss_cold and crossed 91 to 97 ps early at tt (whole circuit, extracted core).
  No bench of the project placed a start within about 3 ns of clear's fall.
- Cause, from scratch decks of the core and bias with clear timed as the logic times it and one
  0.7 ns or 1.5 ns conversion ahead of a timed start (extracted core, signoff's start-up file):
  the edge latch's master was precharged through two series PMOS only once clear and the pin
  were both low, and was still at 0.8 V 1 ns after clear's fall at ss_cold; and clear was high
  for 12 ns, so a start soon after its fall cut the comparator's auto-zero to 12 to 15 ns. The
  auto-zero settles with a time constant of about 4 ns at ss_cold. After a 1.5 ns conversion a
  0.1 ns interval crossed 4.98, 2.01, 0.79 and 0.28 ns late with 18, 22, 26 and 30 ns of
  auto-zero there, and 1.24, 0.38, 0.13 and 0.05 ns late at tt. A start after an over-range
  conversion crossed early by similar amounts. Twice the width of the auto-zero switches
  changed nothing; load resistors 25% shorter cut the error by a third.
- Attempts on the latch, each with a sweep of the start edge through clear's fall in 0.1 ns
  steps at tt, ss_cold and ff_hot (same scratch decks, a 0.1 ns interval after 40 ns of clear):

  1. The master pulled up through the pin alone, also while clear is high, and pulled down by
     clear and the pin together: on the schematic a start 0.2 ns after clear_src began to fall
     was caught 40 ps late at ss_cold and one at 0.1 ns 280 ps late, as clear's 0.1 ns edge was
     still passing the slave's release.
  2. A guard that marks the conversion when start_q rises before a copy of clear delayed by
     four inverters of L = 0.5 um falls. On the extraction the copy fell 3.6 ns after clear at
     ss_cold, so both release phases of free-running start and stop were guarded and every
     conversion at 0.7 ns was dropped. With L = 0.15 um inverters the guard was short enough, but
     an edge caught late raised start_q after the copy fell and was not marked. The guard's own
     routing also put 20 fF more on start_q than on stop_q, which moved the ramps' meeting 4.5 ns
     later at tt (bench ramps, meet_late_ns).
  3. A late copy of the start latch released by the delayed clear, and an arbiter between it and
     start_q two gates later: edges caught late were marked. Left were the master's charge sharing
     with the node under it, which made the latch's delay depend on the time since clear fell,
     and 4.5 fF from clear_b to ck and to the master in the drawn channel, which lengthened I1's
     window by 10 to 15 ps for edges 0.1 to 0.4 ns after clear's fall at ss_cold.
- Fix kept: attempt 3 with clear's device next to the master, clear_b's track moved off ck
  and the master (0.72 fF left), and the delay chain at W = 0.84 um. In the sweep, edges up to
  0.17 ns after clear's fall at ss_cold and 0.10 ns at tt are marked, none from 0.27, 0.20 and
  0.05 ns on at ss_cold, tt and ff_hot, and every unmarked edge crosses within 0.4 ps
  (input-referred) of the sweep's latest start. clear is held for 8 clocks, or 6 after a code of
  47 or more so that a 1.5 ns frame at 4 MS/s re-arms in time at ss_cold, and ready rises on the
  rising edge after clear's fall.
- Benches walk and rearm keep both cases as rows. ``.ci/run`` on a clean clone of commit 433cfbb
  reads stretch factors of 128.84, 127.34 and 129.02 and deviations of 9.00, 11.69 and 8.22 ps
  with start and stop free-running, and 0.74, 2.83 and 1.08 ps from the isolated line for starts
  1 ns after ready, at tt, ss_cold and ff_hot. The heavier latch outputs of the guard moved the
  ramps' meeting later and the intercept at ss_cold from 144.8 to 149.4 ps (convert), still under
  150 ps.

Free-running pins at a fixed phase
----------------------------------

- Failed: whole circuit at ss_cold, start and stop at exactly clk's period 1.25 ns apart. With
  the start edge 2.195 to 2.202 ns after clear's fall every conversion read 1 to 5 codes short
  with valid (-26 to -164 ps), and 2.213 to 2.226 ns after it no code came at all: each
  conversion aborted, clear's fall moved by half a clock to 0.1 ns before a start edge, the arming
  guard dropped that one, and clear moved back.
- Cause, from scratch decks of the core and bias with clear from a buf_2 as the logic drives it
  (high 12 ns, low 8 ns, the pins' phase moving 5 ps a cycle, extracted core, ss_cold): clear's
  edge at the core takes 0.4 ns from 90 to 10%, and the pin reaches the latch's clock 0.32 ns
  after its edge. A stop edge 0.55 ns before clear's fall half discharged the stop latch's master
  before clear let go; the master then sat at 0.2 to 0.9 V on its weak keepers and half opened
  the slave, so the next stop edge fired up to 0.66 ns early. A stop edge from 0.53 ns before the
  fall on was not reset at all and fired as clear released. With a guard that ended 0.1 to
  0.3 ns after the fall, the phases that abort spanned more than the 2 ns that the logic moves
  clear's fall.
- Attempts, each with the scratch decks at 1.25 ns, the stop edge stepped through 0.8 ns before
  clear's fall and the start edge through 0.8 ns after it:

  1. Each latch's own chain of three inverters (master released two gates after clear, slave a
     gate later) and a regenerative pull-down on the master through the clock device: stop edges
     up to 0.07 ns before the fall were reset, but in a band of 15 ps the stop latch was still
     left half set (-7 to -103 ps), the guard, four gates later, ran to 0.57 ns after the fall,
     and the longer latch rows lengthened I1's window by 5 ps on isolated conversions.
  2. The regenerative pull-down alone, clear on the master as before: stop edges up to 0.54 ns
     before the fall still fired at release, and the half-set band stayed (-25 and -663 ps).
  3. One release chain for both latches (clear_m to the masters, clear_b to the slaves a gate
     later, the late latch two gates after that): stop edges reset up to 0.21 ns before the
     fall, a 25 ps band half set (-7 to -106 ps), and start edges up to 0.42 ns after the fall
     caught late (up to 19 ps) while the guard ended at 0.27 ns.
  4. Attempt 3 with the master seen through two inverters and a stronger upward keeper: stop
     edges up to 0.6 ns before the fall fired at release, and the guard flagged nothing.
  5. Attempt 3 with clear_b's driver four times wider and the slave's keeper four times
     stronger: one phase in the sweep still half set (-26 ps), and the guard ended at 0.17 ns
     with start edges caught up to 19 ps late after it.
  6. Attempt 5 with the slave's keeper at L = 0.25 um and two more inverters of W = 1.68 um
     before the late latch's release (commit 04df271). In the same decks at ss_cold, 1.25 ns:
     every stop edge up to 0.20 ns before clear's fall resets the stop latch, the three phases
     5 ps apart beyond that give -4 to -8 ps, and the latch then fires at release (an abort);
     start edges up to 0.36 ns after the fall are flagged and none after is more than 6 ps off.
     The aborted phases thus spanned the interval and 0.56 ns more. Bench phase_sweep
     (``signoff sim crossings/figslope.toml phase_sweep`` on commit 993f8b8) found no wrong or
     locked phase at tt (worst window 10.7 ps), but at ss_cold and 1.5 ns the 11 phases with
     the start 0.30 to 0.36 ns after clear's fall aborted, and so did the phases 2 ns away: every
     conversion there was lost (locked_phases 21). Two phases beside them read -18.5 and
     -15.3 ps (wrong_phases 2).
  7. Attempt 6 with the stop latch released two gates after the start latch (its master by
     clear_d1, its slave by clear_d2, the two inverters that drive them widened to
     W = 3.36 um, commit e35f4a3). A stop edge before the stop latch's release is reset, and
     its start came before clear's fall, so the next pair converts. Bench phase_sweep found no
     wrong and no locked phase at tt, ss_cold and ff_hot (worst windows 13.1, 14.7 and 6.9 ps),
     and at 1.5 ns the aborted phases spanned 1.76, 1.87 and 1.70 ns. In ``.ci/run`` on a clean
     clone of commit 893d84d every row of benches phase_a to phase_f was met at every corner,
     but the analog supply current at 4 MS/s read 200.68 uA at tt against 200 uA: clear_d1 and
     clear_d2 reach the stop latch on two spines, and their wiring and the wider inverters
     switch with every conversion. The design before it reads 199.87 uA (``signoff sim
     signoff/figslope.toml convert --corner tt`` on commit 993f8b8).
  8. Attempt 7 with the release inverters of clear_m, clear_b and clear_d1 at half width, as
     each now drives one latch: 200.26 uA at tt (same command), and clear_m and clear_b came
     so much later that the guard ran past 0.47 ns after clear's fall at ss_cold, beyond the
     sweep's band.
  9. Attempt 7 with the release inverters of clear_d1 to clear_gb drawn in the stop latch's
     group, so that clear_d1 and clear_d2 need no spine (clear_b's and the late latch's
     spines run to that group instead), at W = 1.68 um: 12.8 fF more wiring on the release
     nets than attempt 6 (against 35.5 fF for attempt 7), and 200.21 uA at tt with the intercept
     there at 89.5 ps (``signoff sim signoff/figslope.toml convert --corner tt`` on a copy). Bench
     phase_sweep at ss_cold found no locked phase but one wrong at 1.5 ns (-22.2 ps, the stop
     edge where the stop latch is last reset), and the guard ran past 0.47 ns. Not committed.
- Kept: attempt 6, the design of commit 04df271. At ss_cold the aborted phases span the
  interval and 0.56 ns more, so at 1.5 ns a band of about 55 ps of phases loses every
  conversion (bench phase_sweep: locked_phases 21 and wrong_phases 2 at ss_cold, none at tt
  and ff_hot), which stands in signoff/pending (crossing-phase-sweep). At ss_cold the whole
  circuit (signoff sim, benches phase_a to phase_d) gives its codes within 2.5 to 6.4 ps of an
  isolated conversion with at most one early flag at the starts 2.715, 2.735, 2.745, 2.68,
  2.975, 2.995, 3.07 and 0.95 ns after clk's source edge; phase_a ran before the slave's keeper
  and the guard's two inverters were changed, phase_b and phase_c before the two inverters were
  widened. Benches phase_e and
  phase_f were meant to put that band into CI at 1.5 ns, with clear's fall at the core taken
  0.77 ns after clk's source edge as the whole circuit showed at 1.25 ns. On this design they
  give codes within 3.0 to 8.6 ps with one early flag at every corner (``signoff sim
  signoff/figslope.toml BENCH --corner C``), and at ss_cold starts from 0.96 to 1.26 ns after
  clk's source edge in 20 ps steps all convert with no early flag (copies of phase_e). The band
  has thus not been found in the whole circuit, and the two benches stay as rows of 1.5 ns
  phases near clear's fall. A release of the stop latch that costs no supply current at 4 MS/s
  has not been found.
- The stopped_b inverter and its twin went from W = 2 to 2.1 um: with the release chain, I1's
  window on isolated conversions at ss_cold was 0.9 ps longer than before, which the intercept at
  ss_cold (149.4 ps) could not take; at 2.1 um the window is 9 ps shorter than before the change
  (scratch deck, five isolated 1.25 ns conversions, on1_b low less the interval: 235.8 ps before,
  226.7 ps after).

Short intervals with R and C high at ff
---------------------------------------

- Failed: at ff, 1.98 V, 105 C with R and C high (corner ff_rc_high of crossings/figslope.toml)
  the 0.1 ns interval gives no crossing, and the 0.12 ns interval reads over because the logic
  is still counting the 0.1 ns one to 96 when its start comes (bench short, row short_codes,
  missing_codes 2, extracted core with the logic).
- Cause: ramp1's reset switch is wider than a ramp2 unit, so ramp1 starts a few mV under ramp2
  (the pedestal of "Ramp1's pedestal and the comparator's delay"). There I1 is about 29 uA, C is
  high and I1's window is at its shortest, so a 0.1 ns window leaves ramp1 under ramp2 and the
  comparator is never armed. The pedestal grows at ff and 1.98 V, where the switch's channel
  charge is largest, while the intercept at ss_cold needs it.
- Attempts, on scratch decks of the core and bias (extracted core, a 0.1 ns and a 1.5 ns
  conversion 20 ns after an 8-clock clear, intercept from the two crossing times; the same decks
  give 143.4 ps at ss_cold with the present 0.7 um switch and no crossing at 0.1 ns at
  ff_rc_high):

  1. ramp1's switch at W = 0.6 um (the extracted device edited): no crossing at 0.1 ns at
     ff_rc_high, and the intercept at ss_cold 154.7 ps.
  2. W = 0.5 um: the 0.1 ns interval crosses at ff_rc_high (intercept 31.5 ps there), but the
     intercept at ss_cold is 166.0 ps.
  3. W = 0.42 um, a ramp2 unit: crosses at ff_rc_high (54.8 ps), intercept 175.0 ps at ss_cold.

- Not fixed. Every width that arms the comparator at ff_rc_high puts the intercept at ss_cold
  over its 150 ps limit. A pedestal that does not grow at ff, or an arming of the comparator that
  does not rest on ramp1 rising above ramp2, would be needed; neither was built. The switch stays
  at 0.7 um and the miss stands in signoff/pending (crossing-ff-rc-high).

I1's window on the drawn core
-----------------------------

- Failed: on the row-placed drawing, scratch copies of the ramps deck of signoff/core.toml with
  stop moved to 0.12, 0.3 and 1.5 ns put I1's window 74 ps short of dT at tt, 152 ps short at
  ff_hot and 20 ps long at ss_cold, and the 0.12 ns interval 5 ns late against the line through
  the long ones.
- Method: the same scratch copies on the present drawing, with stop at 0.1, 0.12, 0.2, 0.3, 0.5,
  0.7, 1.0 and 1.5 ns (extracted core, signoff's start-up file). The window is ramp1's level
  5.5 ns after stop, less the release step of the reset read on ramp2 in the 1.5 ns run, over
  the slope through the 0.7 and 1.5 ns levels. The same copies give the time at which the ramps
  meet and the time of crossed.
- Causes found: the stop latch drove less wiring than the start latch, so the on pulse of the
  I1 steering gate was shorter than dT by an amount that changed with the corner; the stopped_b
  inverter's delay set how far a 0.1 ns pulse swung the steering gate at ss_cold, where a faster
  inverter left a runt; and the NMOS pull-up of the off steering gate crept in subthreshold
  (1.22 V against 1.43 V), so a second 0.1 ns conversion met 1.88 ns later than the first.
- Attempts, each on the probe above, each figure window less dT over 0.1 to 1.5 ns as the probe
  read it then. The release step was then read on ramp2 before stop in each run, so these
  figures compare between attempts but not with the present design's below:

  1. stopped_b and its twin at wn = 6, wp = 12: -103 to -48 ps at tt, -119 to -28 ps at ss_cold,
     -72 to -70 ps at ff_hot. Not kept.
  2. The same with the latch outputs as a taper of three: -53 to -36 ps at tt, -122 to +4 ps at
     ss_cold, -62 to -56 ps at ff_hot. The taper was kept, the drive was not.
  3. The steering drive doubled on top: the 0.1 ns interval gave a runt at tt (-103 ps) and the
     0.1 and 0.12 ns ones at ss_cold. Not kept.
  4. The stop latch carries the twin of the steering NAND's input (on1_b) in the drive group,
     so both latch outputs carry the same drawn wiring: +6 to +23 ps at tt, -34 to +71 ps at
     ss_cold, -16 to -14 ps at ff_hot. Kept, with the taper (+2 to +14, +10 to +70 and -26 to
     -20 ps).
  5. Weak PMOS pull-ups on both I1 steering gates (XMRP, XMDP), so each start finds the off gate
     at VDDA; the history effect went. stopped_b at wn = 2, wp = 4, so the 0.1 ns pulse swings
     fully at ss_cold. Kept.
  6. Both pull-ups strong (W = 1 um, L = 0.15 um), so the off gate reaches VDDA at once: with
     ramp1's switch at 0.7 um, window less dT +36 to +102 ps at ss_cold and -40 to +7 ps at
     ff_hot, growing with dT up to 0.7 ns, and the probe's stretch 137.4 and 135.5. Not kept.
  7. The dump gate's pull-up alone strong: +63 to +148 ps at ss_cold and -31 to +25 ps at
     ff_hot, stretch 138.9 and 135.8. Not kept. Attempts 6 and 7 ran on copies of the extracted
     netlist with the two devices resized, at 0.1, 0.2, 0.5, 0.7 and 1.5 ns.

- Figures of the present design (ramp1's reset switch at W = 0.7 um, next entry), window less
  dT with ramp2's release step taken for both ramps: -38 to -19 ps at tt, +20 to +38 ps at
  ss_cold and -94 to -56 ps at ff_hot. These include ramp1's designed pedestal, which is 6 to
  10 mV (about 36 ps at tt, 33 ps at ss_cold and 42 ps at ff_hot, from the change between
  W = 0.6 and 0.7 um taken as linear) and is meant to shorten the window. Over dT the figure moves by 18 ps at tt and
  ss_cold and 38 ps at ff_hot, most of it between 0.1 and 0.5 ns. Not met: the aim is within
  20 ps of dT at every corner; the best figure stands in signoff/pending.
- The same probe, crossing times against dT: stretch 128.98, 128.34 and 128.98, intercept 63.8,
  142.9 and 1.8 ps, deviation 6.9, 9.1 and 10.0 ps at tt, ss_cold and ff_hot. The scratch
  copies and the script that wrote them are not kept in the project.
- The model bench (bench/model_ramps.sp, fitted by figslope/model_bench.py) already reads
  ramp1's held level over a set of intervals on the extracted core and fits the pedestal apart
  from the window, which the probe above could only estimate. From ``signoff run
  signoff/figslope.toml`` on commit 9ccc6a7, I1's window less dT, -window1_s (1 - exp(-dT /
  settle1_s)), is +3.0 to +6.9 ps at tt, +48.8 to +81.2 ps at ss_cold and -24.0 to -42.4 ps at
  ff_hot from 0.1 to 1.5 ns. This is the figure that stands in signoff/pending (i1_window): met
  at tt, missed at ss_cold and ff_hot, a spread of 124 ps over the corners.
- The gates' own timing, from the same copies at 0.1 and 1.5 ns: gate_ramp1 and gate_dump1 cross
  195, 245 and 351 ps after start_q at ff_hot, tt and ss_cold, and 309, 398 and 575 ps after
  stop_q, so the crossings' window is longer than dT by 106, 139 and 199 ps at 1.5 ns (81, 110
  and 153 ps at 0.1 ns). The off edge runs through the stopped_b inverter and the NAND's rising
  output, the on edge through the NAND's falling output alone. ramp1 starts its slope about
  0.3 ns after the gates cross, while gate_dump1 rises on its NMOS pull-up, so the charge window
  is shorter than the crossings' window by about 140 to 160 ps at every corner (at 1.5 ns, with
  the pedestal taken out as estimated above). The difference of the two paths, which follows
  the corner, is what moves I1's window with the corner.

Ramp1's pedestal and the comparator's delay
-------------------------------------------

- Failed: the comparator decides 8.7, 11.4 and 6.9 ns after the ramps meet at tt, ss_cold and
  ff_hot on the present drawing (bench ramps of signoff/core.toml), against an aim of 8 ns at
  ss_cold, and the intercept read 261.2 ps at ss_cold on the row-placed drawing.
- Cause: the wiring on s1a, s1b and out2 (19.4, 17.7 and 15.1 fF) on their 23 and 75 kohm loads.
- Fix kept: a designed early decision. ramp1's reset switch is wider than a ramp2 unit, so its
  charge at release moves ramp1 lower than a unit switch would, a pedestal that ramp2 crosses
  early. With the steering's own charge ramp1 starts 0.9, 0.1 and 4.5 mV under ramp2 at tt,
  ss_cold and ff_hot (model bench, pedestal1_v against pedestal2_v); the switch's own part is
  about 33 ps of input at ss_cold. Probe of the previous entry, intercept from the crossing
  times:

  =========== ======== ======== ======== =========================================
  W of XM1    tt       ss_cold  ff_hot   note
  =========== ======== ======== ======== =========================================
  0.42 um     94.1 ps  109.3 ps 49.5 ps  convert before the other changes
  0.6 um      76.2 ps  154.4 ps 19.1 ps  ss_cold over 150 ps
  0.7 um      63.8 ps  142.9 ps 1.8 ps   kept
  0.9 um      40.5 ps  119.7 ps none     no crossing at 0.1 and 0.12 ns at ff_hot
  =========== ======== ======== ======== =========================================

  At 0.9 um the pedestal (about 25 mV) exceeded ramp1's level after a 0.1 ns interval at
  ff_hot, so the comparator had nothing to arm on. The 0.42 um row comes from a convert run with
  the earlier steering; the others from the probe.
- Still open: the comparator's own delay of 11.4 ns at ss_cold and the ramps' meeting 6.5 ns
  after 129 dT there (bench ramps of signoff/core.toml, 1.5 ns interval), against 8 and 5 ns.
  Both stand in signoff/pending.
- Over mismatch (bench mismatch, 30 samples a corner, ``signoff run signoff/figslope.toml`` on
  commit 904576b) the 0.1 ns conversion gave no crossing in 10 of 30 samples at ff_hot. A copy
  of sample 1's deck that saves the ramps shows ramp1 at -18.96 mV and ramp2 at -18.78 mV after
  the window, so ramp1 never rose above ramp2 and the comparator was never armed; without
  mismatch the same deck gives -9.33 and -18.72 mV. source_gate sat at 763.7 mV against
  669.1 mV, so I1 was about half: the bias block's own mismatch, which the next work on the bias
  takes up. The pedestal's own part is the 9.8 mV it takes from the 0.1 ns overdrive at ff_hot,
  where the injection of the wider switch is largest; at ss_cold, where the early decision is
  needed, it is 5.7 mV. The intercept over mismatch is 10.4 to 125.4 ps at tt and 68.3 to
  213.8 ps at ss_cold (mean +-3 sigma), with sigma 19.2 and 24.2 ps.

Ramp1's drift and the ballast
-----------------------------

- Failed: ramp_gain and convert's stretch factor disagreed on the drawn core (129.3 against
  137.4 at tt) with a ballast that brought ramp2's wiring to eight times ramp1's.
- Cause: ramp1 climbs while it is held, at 4.5, 4.2 and 3.4% of ramp2's slope at tt, ss_cold and
  ff_hot between 60 and 200 ns (bench ramps of signoff/core.toml, figure r1_drift_pct; 3.05% on
  the schematic). The comparator's input pair and the 2.8 fF between the ramps feed ramp2's rise
  into ramp1. The crossing comes where ramp2 closes on ramp1, so the gain is set by the closing
  rate, not by ramp2's slope.
- Fix: the ramps bench reads the gain from the closing rate, and the ballast on ramp2 is set so
  that this gain is near 129 (130.0, 127.9 and 130.6 at tt, ss_cold and ff_hot). ramp2's
  wiring is then 7.37 times ramp1's (29.6 and 217.9 fF, ``python3 layout/ramp_figures.py
  build/extracted/core.spice`` after ``signoff extract signoff/core.toml core``), not 8 within
  0.5%. With the eight-fold ballast convert read a stretch factor of 137.4 at tt. This stands in
  signoff/pending as the project's own row.

Slow edges on start and stop
----------------------------

- Failed: driven by a sky130_fd_sc_hd__buf_2 each, in place of 50 ohm from 50 ps edges, start
  and stop put the intercept and the deviation at ss_cold over their limits. No bench of this
  project drives the pins from logic cells, so no figure of that case is given here.
- Cause: each pin carries 42.1 to 42.5 fF of wiring (5.0 fF of it to the other pin) and the
  gates of four transistors (``signoff extract signoff/core.toml core``). A small driver at
  ss_cold gives that load a slow edge, and the edge latches' delay then depends on the driver.
  This was not analysed further here.
- Fix: none in the circuit. The port table of the README and the datasheet names the drive under
  which the rows are met, and says that buf_2 drivers fail at ss_cold.

Bench notes
-----------

- A largest time step above 10 ps moved the crossings: on the mismatch deck at tt, 25 ps moved the
  0.1 ns crossing by 0.9 ns and the stretch factor from 129.79 to 130.65, 50 ps to 128.16. The
  decks keep 10 ps.
- The step was tried again on the extracted core, each bench against its 10 ps run
  (``signoff sim signoff/figslope.toml BENCH --corner C``). On the wake deck 50 ps moved the
  crossings by at most 0.14 ns and code_shift_lsb by at most 0.012 at the three corners, and
  first_code_ns by 0.02 ns, so the wake deck now runs at 50 ps, in 4.4 minutes at tt against
  about 16. On the convert deck 50 ps moved the crossings by 0.07 ns at tt but by up to 0.54 ns at
  ss_cold, where the deviation went from 13.73 to 15.24 ps. On the mismatch deck at tt 50 ps moved
  the stretch factor from 127.86 to 128.46, 20 ps stopped with a time step too small at the edge
  of clear, and 5 ps read 127.85. The convert and mismatch decks keep 10 ps.
- Scratch decks run without signoff's start-up file (``set ngbehavior=hsa``) drew other mismatch
  samples and read other figures. Scratch runs must use the same start-up file.
- Of the RTL patches tried as the planted logic fault, three passed the logic bench (failures 0):
  the over limit at 95 counts, and the lone-stop limit at 1 and at 3 edges. Its cases do not pin
  those limits. The over limit at 97 counts fails it and is the planted fault over_count.
