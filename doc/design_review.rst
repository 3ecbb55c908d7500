Design review
=============

The plan was reviewed before design work by reading and arithmetic, with no simulation, in two
rounds. The first round gave R1 to R13, each fixed in the plan. The second round gave five cases
(S1 to S5), which were checked against the first circuit. A third round (V1 to V8) came from
reading the first circuit's netlists and benches and the logs of a whole CI run. A fourth round
(W1 to W10) read the drawn core's netlists, layout/core.tcl, the benches and signoff/, and ran
.ci/run and whole-circuit conversions on the extraction at another clock phase, with other
intervals and with free-running start and stop; a review of its plan by reading and arithmetic
gave Y1 to Y4. The last column names the bench or run that covers each case; "not built yet"
means that the test comes later and is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Source, separate cascode and two switch pairs need 1.8 to 1.95 V at ss_cold against 1.62 V,
       so I1 falls into triode.
     - fatal
     - The saturated steering device is the cascode, each pair sits in a well tied to its source.
       I1 now has one pair (S2).
     - bench sources (row sources_margin) at every corner; ff at 1.62 V and 105 C run by hand
   * - R2
     - An input pair large enough for 1.5 mV of offset puts 166 fF on C1; a small one leaves 26 mV.
     - fatal
     - First stage auto-zeroed on its coupling capacitors while the ramps are held; a third
       stage auto-zeroed too; input devices of about 6 fF each.
     - bench comparator (rows comparator_offset over 30 samples, cin_ff printed)
   * - R3
     - The array gate clamped to VDDA in sleep settles with a 36 to 44 ns time constant at wake.
     - fatal
     - Eight-unit array, gate pulled to VSSA in sleep and raised from below by the diode's excess
       current.
     - bench wake (rows wake, first_code); bench startup (rows startup, bias_wake)
   * - R4
     - The comparator's input range ends at 0.22 V at ss_cold and 0.43 V at ff, 1.62 V, 105 C.
     - serious
     - PMOS pair in its own well, short channel, low-Vdsat tail.
     - bench comparator (row comparator_range); ff at 1.62 V run by hand
   * - R5
     - Blocks drawn one by one leave the ramp routing unextracted; 10 fF on ramp1 moves the
       stretch factor to 121.
     - serious
     - The core is drawn as one cell and its extraction runs in convert and mismatch.
     - not built yet (the core is not drawn)
   * - R6
     - A start-up that injects whenever the core is off fights the sleep clamp with 30 to 60 uA.
     - serious
     - Injection is blocked while sleep_held is high.
     - bench sleep (row sleep_current); bench startup (row bias_sleep)
   * - R7
     - A sleep pulse shorter than a clock can miss the logic and leave a near-zero code with valid.
     - serious
     - The pin sets a flag asynchronously; the clamp takes pin OR flag; no valid for a conversion
       cut by sleep.
     - logic bench (row logic_bench): 1 ns and 3 ns pulses, sleep during CONVERT
   * - R8
     - Ramps released on entering ARMED drift 6.7 mV per us at ff_hot.
     - serious
     - Ramps stay in reset and the comparator in auto-zero until the start latch fires.
     - bench wake: the settled conversion follows 3 us in ARMED
   * - R9
     - The node between the series pairs charges at start, bending the line by 20 to 30 ps at
       0.1 ns.
     - serious
     - One pair for I1 whose dump side repeats the ramp side; both gates switch together.
     - bench convert (row linearity), intervals dense at the short end
   * - R10
     - VDDA and VPWR 0.36 V apart make microamps of leakage in sleep.
     - serious
     - One supply at two pins, joined within 50 mV.
     - doc/crossings.rst, "Supplies apart": sleep at tt, ss_cold and ff_hot and convert at tt
       with VDDA and VPWR 50 mV apart both ways, all met (run outside CI on schematics before the
       core was drawn)
   * - R11
     - The intercept budget took the comparator delay at the typical slope.
     - serious
     - Budget at 1.3 mV/ns.
     - bench comparator (row comparator_delay); bench convert (row intercept)
   * - R12
     - An ignored start whose stop comes in ARMED leaves I2 on ramp2 and a near-zero code.
     - minor
     - stopped reaches the logic; stopped without started is an error that runs RESET.
     - logic bench: lone stop in ARMED, then a good conversion
   * - R13
     - The jitter estimate used the typical slope.
     - minor
     - Estimate at every corner, comparator noise held to 0.5 mV rms.
     - bench jitter (stretch row jitter)
   * - S1
     - Skew between the started and stopped synchronisers lets stopped through one clock ahead of
       started at 0.1 ns, so a legal conversion is discarded as an error.
     - serious
     - The error is declared only when stopped has been seen without started on two further clock
       edges. A stop that much earlier than start gives no code.
     - logic bench: stopped one clock ahead of started gives a code
   * - S2
     - With two pairs in series the node between them discharges while the converter waits, so the
       code depends on the waiting time.
     - serious
     - One steering pair for I1, its ramp device on only between the start and stop latch edges,
       its dump device at all other times.
     - bench convert; bench wake (3 us in ARMED)
   * - S3
     - A wake row on integer codes at one clock phase passes a shift of nearly 2 LSB, and a signed
       shift of -3 passes a lone maximum.
     - serious
     - code_shift_lsb is the magnitude of the difference between the two start-to-crossing times,
       divided by 4 ns.
     - bench wake; tests/test_measure.py (shift of either sign)
   * - S4
     - A 60 ps start delay grows to about 100 ps at ss_cold and merges start and stop at 0.1 ns.
     - serious
     - No start delay: start and stop pass identical latches with identical loads. The intercept
       at tt is 85 ps without it.
     - bench convert (rows linearity, intercept)
   * - S5
     - Series units in wells of their own carry 3.38 times the stack current instead of 4.
     - serious
     - Right for separate wells, but one common well is also off in the kit's model (7.4%, ratio
       17.2). The units are L = 2 um and the lower two of the stack share a well of their own,
       which gives 16.0 within 0.3% at every corner (doc/failures.rst).
     - bench mismatch (row stretch_mismatch); bench convert (row stretch)
   * - V1
     - The stretch factor was 129 at tt only by cancellation: I1/I2 at the steering drains was
       15.69 to 15.50 over the corners and a 17 fF MIM on ramp2, sized at tt, made up the rest,
       so the mean moved from 126.5 to 131.8 over the corners.
     - serious
     - Runs showed three terms. s1 followed ramp1 through a cascode gain near 8 and took 1.2% of
       I1; the stack of units was off by 0.3% to 0.6%; and the drain currents carried charge
       circulating through the ramp2 replicas' junctions, which the units never supplied. The
       held ramp1 does rise by 3% during the second slope, but that charge comes back from the
       comparator's off input device exactly by the crossing, where the comparator is again in
       its start state. Fix: steering cascodes W=4 L=0.25, XR2 at XR1's current density, units
       W=6 L=3 with the stack's wells re-tied, the MIM replica removed, and I1/I2 taken from the
       units' own currents.
     - bench sources (row current_ratio, 16 within 0.7% at every corner); bench convert (row
       stretch, met at tt and ss_cold on the extracted core, missed at ff_hot at 123.15 through
       the bend of the short intervals, listed in signoff/pending); bench ramps of
       signoff/core.toml (126.7 to 128.0); fault stack_well_tie
   * - V2
     - sigma(stretch) was 1.1 to 1.3% against the 0.67% that the mirror budget allows.
     - serious
     - Units from 12 to 18 um2 at a higher overdrive. Seeded runs then showed that the units
       alone give 0.68% and that the rest comes from the bias block's own mismatch, which moved
       I1 from 20 to 57 uA between samples; the stack's ratio follows the level of I1.
     - bench mismatch (row stretch_mismatch); still open, listed in signoff/pending
   * - V3
     - The steering cascodes left saturation at ff_hot (margins -75 and -186 mV), with I1 at
       62.6 uA and ramp1 at 0.65 V.
     - serious
     - The bias current is held to 37 to 41 uA over the corners by a threshold-referenced sink
       branch, and the cascodes are longer.
     - bench sources (rows steering_margin_ramp1, steering_margin_ramp2 at every corner,
       sources_margin_low_supply at 1.62 V)
   * - V4
     - Deviation from the best-fit line 20.4 ps at ss_cold; the steering gates' edges were slow.
     - serious
     - Each steering gate has an NMOS pull-down and an NMOS pull-up, so the gates cross near
       0.2 V where the pair turns over, instead of at mid-supply.
     - bench convert (row linearity at every corner), met on the schematic; on the extracted core
       met at tt and ss_cold (12.9 and 13.7 ps, with the steering NAND sized for its drawn
       wiring) and missed at ff_hot (23.4 ps, signoff/pending)
   * - V5
     - Comparator offset sigma 0.714 mV at ss_cold, with slow samples at 2 to 4 mV.
     - serious
     - The cause was the third stage's NMOS auto-zero switch, which passed the trip level only
       in subthreshold at ss and 0 C. A PMOS switch in parallel pulls g3 up. The second
       stage's tail was not the cause.
     - bench comparator (row comparator_offset over 30 samples at every corner; also run at ff
       1.62 V 105 C and ss 105 C)
   * - V6
     - wake (0.84 LSB) and first_code (283.6 ns) at ss_cold had thin margins.
     - minor
     - The comparator's bias took 72 ns to settle after release at ss_cold. A boost sink pulls
       ibias down after release until a copy of the comparator's diode reaches its level.
     - bench wake (rows wake, first_code); bench startup (settle_comp_wake_ns printed)
   * - V7
     - With start and stop toggling at 250 MHz in sleep, the edge latches' clock inverters drew
       18.9 uA at ff_hot.
     - serious
     - The first stage of each latch is a NAND of the pin and awake, alike in both latches; the
       edge made at release comes while clear is held.
     - bench sleep (row sleep_current), which now drives start and stop at 250 MHz
   * - V8
     - The mismatch bench ended 220 ns after its second start, so a slow sample had no crossing
       and the row could not run.
     - serious
     - The run ends 96 counts (384 ns) after the second start, where the logic gives over.
     - bench mismatch
   * - W1
     - The drawing broke rows that the schematic met: on the extraction stretch 126.67 / 127.66 /
       123.15, deviation 12.92 / 13.73 / 23.36 ps and intercept 142.5 / 261.2 / 65.0 ps at tt /
       ss_cold / ff_hot; the comparator decided 12.0 / 15.9 / 9.0 ns after the ramps met.
     - serious
     - Core redrawn as groups at typed coordinates (W2), I1's window mended where runs found the
       cause (W3), ramp1's reset switch wider so a pedestal takes part of the comparator's delay
       out of the intercept (doc/failures.rst, "Ramp1's pedestal and the comparator's delay").
     - bench convert (rows stretch, linearity, intercept at every corner, extracted core):
       met at every corner, stretch 128.92 / 128.30 / 128.85, deviation 7.39 / 9.57 /
       11.46 ps, intercept 64.4 / 144.8 / 2.6 ps at tt / ss_cold / ff_hot (``signoff run
       signoff/figslope.toml`` on commit 904576b)
   * - W2
     - The layout was a row placer with a channel router: 216 by 269 um, every device in its own
       ring, the comparator over five rows, about 50 fF on s1a and s1b and 30 fF on out2.
     - serious
     - layout/core.tcl places each block as a group at typed coordinates: the 5 by 5 MIM array
       with a reset switch under each unit, the source units in one ring beside the array's ramp
       side, the steering row over its tracks, the comparator drawn as one block
       (layout/comparator.tcl) beside the array, and the logic groups (reset, order, start,
       stop, drive) in a column at typed heights on the far side. Devices of a logic group share
       one p-tap ring and one n-well. Nets join on typed tracks and metal4 spines at typed x.
       The core is 235.3 by 131.5 um (30,960 um2) against an aim of 20,000 um2, and s1a, s1b and
       out2 carry 19.4, 17.7 and 15.1 fF against an aim of 15 fF; both stand in signoff/pending.
     - ``signoff run signoff/core.toml`` (DRC, LVS, area figure core.area_um2);
       ``python3 layout/ramp_figures.py build/extracted/core.spice`` (wiring per node)
   * - W3
     - The short conversions crossed late at every corner; I1's window was 74 ps short of dT at
       tt, 152 ps short at ff_hot and 20 ps long at ss_cold.
     - serious
     - Runs on scratch copies of the ramps deck found three causes: unequal drawn loads on the
       two latch outputs, the stopped_b inverter's delay at ss_cold, and the off steering gate
       creeping in subthreshold. The stop latch carries the on1_b twin, the latch outputs are a
       taper of three, and weak PMOS pull-ups hold the off gates. The window still moves
       with the corner (doc/failures.rst, "I1's window on the drawn core"); its best figure
       stands in signoff/pending.
     - bench model (window1_s and settle1_s fitted on the extracted core: I1's window less dT
       +3.0 to +6.9, +48.8 to +81.2 and -24.0 to -42.4 ps at tt, ss_cold and ff_hot, listed in
       signoff/pending as i1_window); scratch copies of the ramps deck of signoff/core.toml
       (doc/failures.rst); bench convert (row linearity)
   * - W4
     - ramp2's wiring matched ramp1's only in total; 1.75 fF from ramp_reset stepped ramp1 by
       17 mV at release.
     - serious
     - ramp1's track has VSSA between it and the switching nets, and each MIM unit has its own
       reset switch under it. From the extraction: ramp_reset couples 0.142 fF to ramp1 and
       1.323 fF to ramp2 (9.3 to 1), VSSA 23.3 and 197.6 fF (8.5 to 1); the switching nets step
       ramp1 by 0.895 mV (gate_ramp1, which swings back within the window) and ramp2 by
       0.036 mV.
     - ``python3 layout/ramp_figures.py build/extracted/core.spice``
   * - W5
     - Free-running start and stop: with clear falling between a start edge and its stop edge,
       the stop latch fired first and every conversion read code 4 with valid, where 44 is
       right.
     - serious
     - An order arbiter on start_q and stop_q (cross-coupled NANDs with load twins) raises
       stop_first; the logic then gives no code and no valid, raises early, and moves clear's
       fall by half a clock.
     - bench freerun (rows freerun_function, freerun_wrong_codes, freerun_codes_a and _b,
       freerun_earlies_a and _b at every corner): all six met at tt, ss_cold and ff_hot, no wrong code, code error 2.69 / 4.31 /
       0.69 LSB (same run); bench order (start first and stop
       first at 0.1 ns); the logic bench
   * - W6
     - signoff's spec/table.md labels every row "on the schematic" although each run's
       cells.spice begins with "core, extracted by Magic"; figslope/datasheet.py kept its own
       list of which benches simulate the extraction.
     - minor
     - The datasheet takes each row's source from its run's cells.spice. The label of
       signoff's table stands in signoff/pending as a 'tool:' row.
     - tests/test_datasheet.py; signoff/pending
   * - W7
     - Converting current had no room: 191.0 uA of 200 uA at tt.
     - minor
     - Not fixed. The weak pull-ups and the steering drive add little; the comparator was not
       made faster, so it spends no more.
     - bench convert (row active_current at tt): 195.2 uA at tt (same run)
   * - W8
     - CI took 2,587 s on 8 cores against the 1,598 to 1,847 s recorded.
     - minor
     - Not met. The whole ``signoff run signoff/figslope.toml`` on commit 9ccc6a7 took 2,722 s on
       8 cores (rows 2,222 s, faults 499 s); the README records it and signoff/pending holds the
       aim of 30 minutes as ci_time. ``.ci/run`` on a clean clone of commit cdd92cd took
       2,592 s.
     - .ci/run on a clean clone with an empty HOME
   * - W9
     - ``python3 -m pip install`` stops where python3 is externally managed (PEP 668).
     - minor
     - .ci/run installs into a virtual environment under build/venv, with the distribution's
       venv package where it is missing.
     - .ci/run on a clean clone with an empty HOME
   * - W10
     - ``make typ`` printed nothing for about 17 minutes and then no codes.
     - minor
     - make typ says what it simulates and how long it takes, runs convert at tt into
       build/typ, and prints each code against 129 dT / 4 ns from the run's post.log.
     - ``make typ``
   * - Y1
     - Holding the stop latch in clear until start fires loses the 0.1 to 0.15 ns intervals
       (start_q 110 to 150 ps after its pin, then 50 to 70 ps for the master).
     - fatal
     - Not built that way: both latches are released by clear alone and stay identical; the
       order is read by the arbiter (W5).
     - bench order (row order_start_first: stop_first stays low when start leads by 0.1 ns);
       bench convert (0.1 ns conversions at every corner)
   * - Y2
     - Unit cells alone do not make ramp2 eight times ramp1, and a coupling rule must go net by
       net.
     - serious
     - Each MIM unit is one cell with its own reset switch and strap; a metal4 ballast on ramp2
       is set from the extraction. It is set so that the gain read from ramp2's closing rate on
       ramp1 is near 129, because ramp1 climbs by 3.4 to 4.5% of ramp2's slope while held; the
       ramps' wiring is then 29.6 and 217.9 fF (7.37 to 1), not 8 within 0.5%, which stands in
       signoff/pending. Nets that switch for ramp2 alone step it by 0.036 mV in sum.
     - bench ramps of signoff/core.toml (row ramp_gain at every corner);
       ``python3 layout/ramp_figures.py build/extracted/core.spice``
   * - Y3
     - A smaller reference diode would slow the wake.
     - serious
     - The four reference diode units are kept; the comparator's current is unchanged.
     - bench startup (row bias_wake); bench wake (rows wake, first_code at every corner):
       wake 0.041 / 0.044 / 0.048 LSB, first_code 271.5 / 283.6 / 263.5 ns (same run)
   * - Y4
     - The intercept budget needs absolute targets: the ramps meeting at most 5 ns after 129 dT
       at every corner and the comparator's delay at most 8 ns at ss_cold.
     - serious
     - ramp1's pedestal takes part of the comparator's delay out of the intercept. From the
       ramps bench of signoff/core.toml (1.5 ns interval): the ramps meet 0.23, 6.51 and
       -5.79 ns after 129 dT and the comparator decides 8.71, 11.37 and 6.91 ns later at tt,
       ss_cold and ff_hot. The meeting at ss_cold and the delay at ss_cold miss their aims and
       stand in signoff/pending.
     - bench ramps of signoff/core.toml (figures meet_late_ns, comparator_delay_ns); bench
       convert (row intercept); bench mismatch (row intercept_mismatch)
   * - Rearm
     - A start within 3 ns of clear's fall was lost or mis-timed; free-running pins read 145.
     - serious
     - Master charged while the pin is low, late latch guards the release, longer clear, later
       ready.
     - benches walk, rearm
   * - Fixed phase
     - A stop edge just before clear's fall left its latch half set: short codes or none.
     - serious
     - Release chain, masters before slaves; regenerative master; stronger slave keeper; later
       guard. At 1.5 ns and ss_cold 55 ps of phases still lock (pending).
     - benches phase_a to phase_f; phase_sweep (crossings)
   * - Short at ff, R high
     - 0.1 and 0.12 ns read over at ff, 1.98 V, 105 C with R and C high.
     - serious
     - Not mended: narrowing ramp1's reset switch arms the comparator but puts the ss_cold
       intercept over 150 ps.
     - bench short of crossings/figslope.toml
