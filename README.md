# figslope

figslope is a SKY130 hard macro for a processor's clock-skew and droop monitors. It is a
dual-slope time-stretching TDC: a start-to-stop interval dT of 0.1 to 1.5 ns becomes a count with
a 31 ps step. It sleeps between bursts and gives a correct first code within 300 ns of waking.

I1 (40 uA) charges C1 (150 fF) from start to stop. At stop, I2 = I1/16 charges C2 = 8 C1 until a
comparator sees the two ramps meet, 129 dT after start. A counter on the 250 MHz clock resolves
that time in 4 ns counts, which is 31 ps at the input. The gain is set by ratios: I1 is four
identical PMOS source units in parallel and I2 the other four in series, and C1 is the centre unit
of a 3 by 3 block of MIM units, ringed by dummies, whose other eight units form C2. Absolute
current and capacitance cancel. An order arbiter in the sources block flags a stop that came
before its start, and an arming guard flags a start edge that came as the converter was being
armed (both on stop_first), so start and stop may be free-running clocks.
At wake the sources' gate rises from VSSA to its working point, driven by the reference diode's
excess current, and passes it by 11 to 15 mV at tt and ss_cold before it settles (bench startup),
so the first conversion needs no calibration.

```
             start  stop                       sleep  clk  rst_n
               |     |                           |     |     |
         +-----v-----v------+ started, stopped,+-v-----v-----v----------+
         | sources          | stop_first       | figslope_ctrl (SV)     |--> code[7:0]
         | edge latches,    |----------------->| counter, arm, stop,    |--> valid, over, early
         | order arbiter,   |  clear           | reset, wake sequencing |--> ready
         | unit array,      |<-----------------|                        |
         | steering pairs   |                  +---^-------------+------+
         +--+--------+------+                      | crossed     | sleep_held
        I1  |        | I2                          |             | (pin OR flag)
         +--v--------v--+                 +--------+----+        |
         | caparray     |  ramp1, ramp2   | comparator  |        |
         | C1 = 150 fF  |---------------->| PMOS input, |        |
         | C2 = 8 C1    |                 | auto-zeroed |        |
         +--^-----------+                 +-----^-------+        |
            |  +----------+                     | ibias          |
            +--| resetsw  |               +-----+----------+     |
               +----------+               | bias           |<----+
                                          | beta multiplier|--> source_gate
                                          +----------------+
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.62 to 1.98 V |
| VPWR, VGND | supply | logic supply, the same supply as VDDA at separate pins, joined within 50 mV |
| start, stop | in | rising edges bound dT, caught by edge latches, so pulses of 1 ns or more serve. In the extraction of the drawn core (signoff extract signoff/core.toml core) start carries 42.5 fF of wiring and stop 42.1 fF, 5.0 fF of it between the two, and each pin drives the gates of four transistors (W = 1.68 um, L = 0.15 and 0.18 um). The rows are met with each pin driven through 50 Ω from edges of 50 ps, as the benches drive them; with sky130_fd_sc_hd__buf_2 drivers the intercept and deviation at ss_cold are over their limits (failing). |
| clk | in | 250 MHz counting clock; must run through sleep and wake |
| rst_n | in | asynchronous reset of the logic, active low |
| sleep | in | high is power-down; sets a flag in the logic asynchronously, and the OR of pin and flag (sleep_held) clamps the bias and turns the steering off |
| code[7:0] | out | count from start to crossing; held until the next code |
| valid | out | one-cycle strobe with each code; none for a conversion cut by sleep or ended by early |
| early | out | the stop latch fired before the start latch (a stop ahead of its start, as when the converter arms between a start edge and its stop edge), or the start edge came while the converter was being armed (up to 0.36 ns after clear's fall at the core at ss_cold); that conversion gives no code and no valid, early stays high until the next code, and each such conversion moves the fall of clear, which arms the converter, by half a clock. Start and stop may therefore be free-running clocks: with their phase walking through clear's fall they convert within the stretch and deviation limits at every corner (bench walk, 0.3 to 1.25 ns), and at fixed phases where a stop edge meets clear's fall they give their codes within 15 ps of an isolated conversion after at most one early flag (benches phase_a to phase_d at 1.25 ns, phase_e and phase_f at 1.5 ns). In the core with clear driven as the logic drives it, at 1.5 ns and ss_cold, a band of phases about 55 ps wide gives no code at all, because the phases that abort span 2.06 ns there, more than the 2 ns by which the logic moves clear's fall (bench phase_sweep of crossings/figslope.toml, outside CI; failing, signoff/pending) |
| over | out | no crossing within 96 counts of start (missing or late stop); code 255 |
| ready | out | converter armed and auto-zeroed: rises on the rising clk edge after the converter's release, once the comparator has auto-zeroed for 26 ns or more; a start at any time after ready converts within the limits (bench rearm) |

## Results

The whole-circuit benches (convert, mismatch, wake, freerun, walk, phase_a to phase_f, rearm, sleep) simulate the drawn core,
extracted with its wiring capacitance (below, "Core layout"), and the bias as its schematic.
The model bench fits its parameters on the extracted core too. The block benches (sources,
comparator, startup, jitter) simulate the schematics through bench/core_schematic.spice, because
they probe devices inside the core; the order bench simulates the extracted core. Each run's
cells.spice says which: its first line names the core as extracted by Magic where it is. (signoff
labels every row of this configuration "on the schematic"; that label is wrong for the
whole-circuit benches and stands in signoff/pending as a 'tool:' row.)

Every figure below comes from `.ci/run` on a clean clone of commit 433cfbb (the whole `signoff
run` of signoff/figslope.toml and signoff/core.toml), and the mismatch statistics from that run's
sample logs. In that run bench logic_cosim and the planted logic fault did not run as meant (the
bench's conversion B started while clear was still held, and the fault's patch no longer applied);
both were mended on the next commit, whose design is the same. The edge latches' release chain
came after that run (doc/failures.rst, "Free-running pins at a fixed phase"): on scratch decks at
ss_cold it shortens I1's window on isolated conversions by 9 ps, so the intercepts and the rows
that follow I1's window differ by a few ps on the present design, and the supply current at
4 MS/s reads 199.87 uA at tt (`signoff sim signoff/figslope.toml convert --corner tt`). The
fixed-phase rows of phase_a to phase_d come from `signoff sim` at ss_cold during that change
(doc/failures.rst names the design each ran on), and those of phase_e and phase_f from `signoff
sim` at each corner on the present design.
doc/datasheet.rst holds the figures and plots of `.ci/run` on a clean clone of commit 893d84d, whose
later release of the stop latch was not kept because its supply current at 4 MS/s read 200.68 uA at
tt; the datasheet marks that row missed, which the present circuit meets (199.87 uA above). The
limits are the specification's;
rows marked "missed" stand in signoff/pending. Corners: tt is 1.8 V and 27 C, ss_cold is ss at
1.62 V and 0 C with high R and C, ff_hot is ff at 1.98 V and 105 C with low R and C.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Code error against 129 dT / 4 ns | 9 LSB | 2.33 | 5.33 | 1.13 | convert |
| Stretch factor, best fit of crossing times | 123.84 to 134.16 | 129.41 | 129.01 | 129.27 | convert |
| Stretch factor, mean +-3 sigma of 30 samples | 123.84 to 134.16 | 127.08 to 132.09 | 126.23 to 132.03 | 12 samples without a crossing at 0.1 ns (missed); 125.07 to 134.95 over the other 18 | mismatch |
| Deviation from the best-fit line, input-referred | 15 ps | 7.24 ps | 7.59 ps | 10.58 ps | convert |
| Intercept, input-referred | +-150 ps | 67.6 ps | 149.4 ps | 5.4 ps | convert |
| Intercept, mean +-3 sigma of 30 samples | +-150 ps | 24.2 to 114.1 ps | 89.2 to 204.6 ps (missed) | as above (missed); -20.9 to 50.9 ps over 18 | mismatch |
| Code shift of 1.5 ns at 60 ns after release | 1 LSB | 0.038 | 0.039 | 0.063 | wake |
| First valid code after release | 300 ns | 275.5 ns | 283.6 ns | 267.5 ns | wake |
| Code error with start and stop free-running at 250 MHz, both phases | 9 LSB | 1.69 | 4.69 | 0.31 | freerun |
| Wrong valid codes, free-running; valid codes after the last early flag, phases a and b | 0; at least 2 | 0; 2, 2 | 0; 2, 2 | 0; 2, 2 | freerun |
| Early flags before the codes settle, phases a and b | 1 | 1, 0 | 1, 0 | 1, 0 | freerun |
| Stretch factor, start and stop free-running, phase to clk walking, 0.3 to 1.25 ns | 123.84 to 134.16 | 128.84 | 127.34 | 129.02 | walk |
| Deviation from the best-fit line, same mode, input-referred | 15 ps | 9.00 ps | 11.69 ps | 8.22 ps | walk |
| Code error, same mode | 9 LSB | 2.69 | 5.33 | 0.69 | walk |
| Start 1 ns after ready, after a 0.1 ns, a 1.5 ns and an over-range conversion, against the line of isolated starts | 15 ps | 0.74 ps | 2.83 ps | 1.08 ps | rearm |
| The same as the first conversion after power-down (printed) | | 1.82 ps | 0.53 ps | 5.13 ps | rearm |
| Starts 1 ns after ready without a valid code | 0 | 0 | 0 | 0 | rearm |
| Start and stop free-running at clk's period, 1.25 ns, two fixed phases a bench: codes against an isolated conversion, input-referred | 15 ps | | 2.5, 3.0, 6.4, 5.0 ps | | phase_a to phase_d |
| Valid codes after the last early flag; early flags, worse phase of each bench | at least 2; 1 | | 3, 3, 3, 3; 0, 0, 1, 1 | | phase_a to phase_d |
| The same at 1.5 ns: codes against an isolated conversion, input-referred | 15 ps | 3.0, 3.6 ps | 8.6, 7.0 ps | 7.2, 7.2 ps | phase_e, phase_f |
| Valid codes after the last early flag; early flags, worse phase of each bench | at least 2; 1 | 3, 3; 1, 1 | 3, 3; 1, 1 | 3, 3; 1, 1 | phase_e, phase_f |
| Analog supply current in power-down, start and stop at 250 MHz | 1 uA | 0.057 uA | 0.157 uA | 0.056 uA | sleep |
| Analog supply current at 4 MS/s | 200 uA at tt | 197.8 uA | 161.0 uA | 248.0 uA (not judged) | convert |
| Bias within 1% after supply ramp or release | 100 ns | 49.5 ns | 54.5 ns | 51.2 ns | startup |
| Source current within 0.5% after release | 45 ns | 42.8 ns | 40.5 ns | 50.6 ns (missed) | startup |
| Single-shot jitter, estimate from .noise | 5 ps (stretch) | 7.99 ps | 6.65 ps | 10.84 ps | jitter |
| Comparator delay on a 1.3 mV/ns ramp (schematic) | 10 ns | 6.35 ns | 7.00 ns | 6.95 ns | comparator |
| Comparator delay change over 0.02 to 0.4 V | 0.8 ns | 0.016 ns | 0.086 ns | 0.069 ns | comparator |
| Comparator offset after auto-zero, sigma of 30 samples | 0.67 mV | 0.088 mV | 0.081 mV | 0.182 mV | comparator |
| I1/I2 of the source units | 16 +-0.7% | 16.04 | 15.89 | 16.08 | sources |
| Source units' saturation margin at the ramps' top | 50 mV | 304 mV | 82 mV | 615 mV | sources |
| Steering cascode margins, I1 and I2 | 50 mV | 526, 504 mV | 673, 643 mV | 321, 309 mV | sources |
| Gain from ramp2's closing rate on ramp1, extracted core alone | 123.84 to 134.16 | 129.81 | 127.76 | 130.80 | ramps (signoff/core.toml) |
| Model's stretch over 0.1 and 1.5 ns against the transistors' | 1 % | 0.63% | 0.81% | 0.43% | model |
| Model's stretch factor, best fit | 123.84 to 134.16 | 130.37 | 129.13 | 130.18 | model |
| Model's code-density DNL over 10^6 conversions | stretch | 0.07 LSB | 0.09 LSB | 0.14 LSB | model |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | logic |
| Worst setup and hold slack of the routed logic, 5% derate | 0 ns | 0.200 ns | | | flow |
| Routing and antenna violations of the routed logic | 0 | 0 | | | flow |
| Logic power, tt Liberty | stretch | 856 uW | | | flow |

The binding rows of one conversion (stretch, deviation, intercept, code error) are met at every
corner on the drawn core; the intercept at ss_cold, 149.4 ps, leaves 0.6 ps to its limit. Still
missed, each with its attempts in doc/failures.rst:

- The mismatch rows. At ff_hot, 12 of 30 samples give no crossing for the 0.1 ns conversion: the
  bias block's own mismatch moves I1 (in sample 1 source_gate sat 95 mV above its level without
  mismatch, so I1 was about half, in the run on commit 904576b), and ramp1 then ends the 0.1 ns
  window at its designed pedestal, under ramp2, so the comparator is never armed. At ss_cold the
  intercept's mean of 146.9 ps sits close to the limit and its sigma of 19.2 ps follows I1.
- The source current's wake at ff_hot (50.6 ns against 45) and the jitter estimate (a stretch
  row).
- The drawn core's own aims, each a project's row in signoff/pending: I1's window within 20 ps
  of dT at every corner, the ramps meeting at most 5 ns after 129 dT and the comparator's delay
  at most 8 ns at ss_cold (table below), the area, the wiring on s1a, s1b and out2, and the
  ramps' wiring ratio ("Core layout"), and CI's time ("Use").

The intercept at each corner, split into the ramps' meeting and the comparator's delay, beside
the budget of the architecture (1.5 ns interval on the ramps bench of signoff/core.toml, from
the same run; input-referred figures are the times over 129):

| Term | Budget | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Ramps meet after 129 dT | at most 5 ns (38.8 ps) | 1.08 ns (8.3 ps) | 7.41 ns (57.4 ps) (missed) | -5.05 ns (-39.1 ps) |
| Comparator's delay from the meeting to crossed | at most 8 ns at ss_cold (62.0 ps) | 8.70 ns (67.4 ps) | 11.37 ns (88.1 ps) (missed) | 6.90 ns (53.5 ps) |
| Sum, input-referred | | 75.8 ps | 145.5 ps | 14.4 ps |
| Intercept of the convert bench (best fit over ten intervals) | +-150 ps | 67.6 ps | 149.4 ps | 5.4 ps |

The meeting includes ramp1's designed pedestal: ramp1's reset switch is wider than a ramp2 unit,
which moves ramp1 some 6 to 10 mV lower at the reset's release than a unit switch would and
brings the meeting forward by about 4 to 5 ns; with a unit switch the meeting at ss_cold would
come about 10 ns after 129 dT. With the steering's own charge, ramp1 starts 0.5 mV under, 3.3 mV
over and 5.2 mV under ramp2 at tt, ss_cold and ff_hot (model bench, pedestal1_v against
pedestal2_v). The model bench's fit also gives I1's window less dT: +3.0 to +7.0 ps at tt, +32.0
to +56.8 ps at ss_cold and -20.1 to -36.5 ps at ff_hot over 0.1 to 1.5 ns (window1_s and
settle1_s), against an aim of 20 ps. The pedestal and I1's window, which moves with the corner,
are in doc/failures.rst ("I1's window on the drawn core", "Ramp1's pedestal and the comparator's
delay"). The pedestal also keeps a 0.1 ns interval from arming the comparator at ff with high R
and C ("Short intervals with R and C high at ff").

The comparator auto-zeroes from clear's rise until the start latch fires. After a long
conversion it settles with a time constant of about 4 ns at ss_cold, and needs about 30 ns there
(scratch decks of the core and bias, doc/failures.rst, "Starts soon after clear's fall"). clear is
therefore held for 8 clocks, or 6 after a code of 47 or more, and ready rises on the rising clk
edge after clear's fall. No wait after ready remains: a start 1 ns after ready, after a 0.1 ns,
a 1.5 ns and an over-range conversion, crosses within 2.83 ps of the line of isolated starts at
every corner, and within 5.13 ps as the first conversion after power-down (bench rearm). At
4 MS/s a 1.5 ns conversion at ss_cold leaves the next start 26 to 30 ns of auto-zero, a few ns
before ready; the scratch decks put such a start up to 0.8 ns (6 ps at the input) late.

The tt column of the convert bench (extracted core, same run):

| dT (ps) | 100 | 120 | 150 | 200 | 300 | 500 | 700 | 1000 | 1250 | 1500 |
|---|---|---|---|---|---|---|---|---|---|---|
| code | 5 | 5 | 7 | 8 | 12 | 18 | 24 | 34 | 42 | 50 |
| 129 dT / 4 ns | 3.22 | 3.87 | 4.84 | 6.45 | 9.67 | 16.12 | 22.57 | 32.25 | 40.31 | 48.37 |
| crossing after start (ns) | 21.857 | 24.410 | 28.367 | 35.070 | 47.504 | 72.771 | 98.351 | 137.762 | 170.619 | 203.436 |

The codes sit up to 2.3 counts above 129 dT / 4 ns because the intercept (67.6 ps at the input:
the comparator's delay less ramp1's pedestal, and the steering at the output) is counted too.

## Core layout

![core layout](core_layout.png)

layout/core.tcl draws sources, caparray, resetsw and comparator as one cell with Magic and the
kit's device generators (`make draw`; core_layout.png is made by `make core_layout.png`). Each
block is a group at typed coordinates, and nets join on typed tracks beside each group and on
metal4 spines at typed x between the logic and the array:

- The capacitor array, a 5 by 5 grid of one MIM unit cell over a metal3 plane at VSSA. C1 is the
  centre unit, C2 the eight around it, and the outer ring sixteen dummies with both plates on
  VSSA. Each active unit carries its own reset switch and strap in the strip below it, and the
  drain rises through a hole in the plane to the top plate.
- The steering row and the eight source units above the array's top (ramp) edge. The units stand
  in one p-tap ring in the common-centroid order D 1 5 6 2 3 7 8 4 D, each in its own well.
- The comparator right of the array, drawn as one block by layout/comparator.tcl (58.6 by
  56.6 um): resistors and the second stage's mirror in the bottom band, the input pair in the
  middle band as one four-finger device with its gates in A B B A order on shared diffusion,
  the storage capacitors beside it as two halves a side in a cross-quad, and the bias mirror and
  logic on top. Its ramp2 input is level with ramp2's middle strip of the array.
- The logic on the far side of the spines from the array and the comparator, in a column of seven
  groups (reset NOR and twin, order arbiter and output copies, start latch, arming guard with the
  late latch and the stop-side twins of its loads, release chain, stop latch, steering
  drive), each with its NMOS in one p-tap ring and its PMOS in one n-well. The heights are typed
  so that no logic channel shares a height with the ramp and steering channels right of the
  spines; the drawing stops with an error if one does. In each latch's channel clear_b runs at
  the top, next to clear_m, away from the pin's clock and the master.

Figures from `signoff extract signoff/core.toml core` and `python3 layout/ramp_figures.py
build/extracted/core.spice` on commit 433cfbb (the ramps' wiring is the same as on commit
904576b), and the area from `signoff run signoff/core.toml` on the drawing with the release chain:

| Figure | Drawn | Aim |
|---|---|---|
| Core, width by height (`signoff run signoff/core.toml`, figure core.area_um2) | 247.0 by 132.8 um, 32,818 um2 | 20,000 um2 (missed) |
| Wiring on s1a, s1b, out2, g3, o3 | 19.37, 17.73, 15.06, 8.42, 9.81 fF | 15 fF each (s1a, s1b, out2 missed) |
| Wiring on ramp1 and ramp2, ratio | 29.57 and 217.92 fF, 7.37 | 8 within 0.5% (missed, below) |
| Coupling to VSSA, ramp1 and ramp2, ratio | 23.30 and 197.62 fF, 8.48 | 8 |
| Coupling to ramp_reset, ramp1 and ramp2, ratio | 0.142 and 1.323 fF, 9.30 | 8 |
| Coupling to VDDA, ramp1 and ramp2, ratio | 0.106 and 0.760 fF, 7.15 | 8 |
| Coupling between ramp1 and ramp2 | 2.79 fF | |
| Summed step of the switching nets for a 1.8 V swing, ramp1 | 0.895 mV (gate_ramp1 alone, which swings back within the window) | 1 mV |
| Summed step of the switching nets, ramp2 | 0.036 mV (gate_ramp2, awake, gate_dump2, gate_ramp1) | 1 mV |

The ramps' wiring is not eight to one, on purpose and against the aim: ramp1 climbs while it is
held, by 4.5, 4.1 and 3.4% of ramp2's slope at tt, ss_cold and ff_hot (bench ramps of
signoff/core.toml, figure r1_drift_pct), because the comparator's input pair and the 2.8 fF
between the ramps carry ramp2's rise into it. The crossing comes where ramp2 closes on ramp1, so
the metal4 ballast on ramp2 is set from the extraction for a closing gain near 129 (ramp_gain
129.8, 127.8 and 130.8), which leaves ramp2's wiring at 7.37 times ramp1's. With the ballast at
eight to one, convert read a stretch factor of 137.4 at tt (doc/failures.rst, "Ramp1's drift
and the ballast").

`make layout` draws the core and runs `signoff run signoff/core.toml`: KLayout's and Magic's DRC,
LVS against spice/core.spice and its blocks, capacitance extraction, the ramps bench on the
extraction, and the planted layout fault (one C2 unit's strap left out, which LVS catches). In
signoff/figslope.toml the core's layout key puts the same extraction into every bench that
instantiates core; each run's cells.spice holds it.

## Logic layout

figslope_ctrl is taken from RTL to a routed block by the stock OpenROAD-flow-scripts on
sky130hd: flow/config.mk and flow/figslope_ctrl.sdc, with clk at 4 ns. `make flow-bench` runs
the flow in build/flow and then flow/report.tcl on the routed block, once for each Liberty
corner in its own openroad session, with the flow's OpenRCX extraction (nominal RC) and the SDC's
5% early and late derates.

- The slow corner is ss at -40 C and 1.60 V. The kit has no ss library at 0 C, and at 1.6 V the
  cells are slower cold than hot, so -40 C bounds the macro's coldest point. The fast corner is
  ff at -40 C and 1.95 V, the kit's highest supply.
- started, stopped and crossed only enter two-register synchronisers, so their wires are bounded
  to 2 ns and have no hold check. sleep and rst_n drive asynchronous sets and clears. Their
  release needs no recovery margin, because the registers they hold load their held values
  until sleep_meta falls. They are bounded to one period to keep the set of clear and
  sleep_flag fast.
- Timing is repaired at both corners once the clock tree is built. The kit's adder cells and
  the ORs with three or four PMOS in series are not used. With both, the worst path at the slow
  corner was 0.62 ns short, and 0.40 ns with the adder cells alone left out.
- Power is taken at tt with every input toggling on one clock in ten, propagated through the
  logic by OpenSTA.

The routed block, from `signoff sim signoff/figslope.toml flow` (107 s with NUM_CORES = 2 on a
loaded machine, of which the flow takes 102 s):

| Figure | Value |
|---|---|
| Setup slack, slow and fast | 0.255 ns, 1.807 ns |
| Hold slack, slow and fast | 0.688 ns, 0.206 ns |
| Detailed-route DRC, antenna violations, unrouted nets | 0, 0, 0 |
| Cells, without tap and fill cells | 186 |
| Cell area, taps included | 2113 um2 |
| Die | 66.4 by 66.4 um |
| Power at tt | 757 uW |

## Use

Two commands do all the set-up on a fresh machine with the tools below installed:

- `make typ` builds the logic's cosimulation library, draws the core and runs the whole circuit
  at 27 C and 1.8 V over ten intervals from 0.1 to 1.5 ns on the extracted core (bench convert
  at tt, into build/typ). It says so before it starts, runs about 18 minutes on one core with
  nothing printed meanwhile, and then prints each code against 129 dT / 4 ns from the run's
  post.log, one line an interval.
- `make test` is what CI runs (`.ci/run` installs numpy, scipy and pytest first): the pytest
  suite of the measurement code, then `signoff run` on every configuration in signoff/, then the
  pending list. `.ci/run` on a clean clone of commit 433cfbb with an empty HOME took 103
  minutes (6,194 s) on 8 cores, of which the rows of signoff/figslope.toml took 5,380 s and its
  planted faults 645 s, against an aim of 30 minutes for all of CI, which is not met
  (signoff/pending, ci_time). The 90 mismatch samples, the walk bench (2.6 us of free-running
  conversions at each corner, about 30 minutes a corner) and convert's longest corner set most
  of it.

`make flow-bench` takes the logic through OpenROAD-flow-scripts and times it (bench flow).
`make corners` and `make mc` repeat the convert and wake benches at every corner and the mismatch
bench over its samples. `make layout` draws and checks the core. `make model` fits the
Python model at every corner and checks it against a transistor conversion pair, and `make dnl`
then prints the model's code-density DNL and INL from the parameter files of those runs
(doc/model.rst). `make datasheet` writes doc/datasheet.rst and its plots in doc/datasheet/ from
the last whole `signoff run signoff/figslope.toml` (its values.csv and run folders under
build/signoff/figslope) and the models fitted in it. It needs matplotlib, which CI does not
install, as CI does not write the datasheet. The committed datasheet was written from the run
folder of `.ci/run` on a clean clone of commit 433cfbb. A row that has no figure in
the run is written as "no value" only while it stands in signoff/pending.

Runs outside CI: doc/crossings.rst records each block's bench at the corners' crossings (ss at
105 C, ff at 1.62 V and 105 C, ff at 0 C, and passives against transistors through
crossings/figslope.toml) and the sleep and convert benches with VDDA and VPWR 50 mV apart.

The project needs `signoff` (the sign-off command, installed with its own tests), ngspice 45 with
d_cosim, Verilator, Icarus Verilog, Magic with the sky130A set-up, Python 3 with numpy, scipy and pytest, and the sky130A kit
under $PDK_ROOT. The logic flow needs OpenROAD, Yosys with read_slang and OpenROAD-flow-scripts
under $FLOW_HOME. Only a last line of SIGNOFF PASS is signed off. While anything stands in
signoff/pending the verdict is SIGNOFF OPEN, and that is not a sign-off.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one block a file (bias, sources, caparray, comparator, resetsw), core.spice and figslope_analog.spice joining them, figslope_logic.spice with the logic's port cells and d_cosim, figslope.spice for the macro |
| rtl/ | figslope_ctrl.sv and its cosimulation wrapper |
| bench/ | ngspice decks, one a bench, and core_schematic.spice for the block benches |
| layout/ | core.tcl (Magic drawing of the core), comparator.tcl (the comparator block it draws), plot.py (core_layout.png) and ramp_figures.py (wiring, ratios and steps from the extraction) |
| flow/ | OpenROAD-flow-scripts set-up of the logic (config.mk, SDC, post-CTS repair), run.sh and report.tcl of bench flow |
| crossings/ | a configuration that adds the passives-against-transistors corners, for runs outside CI |
| figslope/ | measurement code (raw files, crossing times, best-fit line, jitter estimate), the converter's model and its bench |
| tests/ | pytest of the measurement code, logic benches, test inputs in tests/cases |
| signoff/ | figslope.limits.toml (locked copy), figslope.toml, core.toml (the drawn core), pending |
| doc/ | datasheet (generated, with its plots in doc/datasheet/), design review table, design failures, crossings, model |
