Design failures
===============

Each entry gives what failed, the cause and the fix. Figures come from ``signoff sim
signoff/figslope.toml BENCH --corner tt`` on schematics unless another run is named.

Open misses
-----------

These limits are still missed and stand in signoff/pending with their best figures. Corners and
mismatch are closed in later work.

.. list-table::
   :header-rows: 1

   * - Row
     - Best figure
     - Attempts recorded
   * - linearity at ss_cold
     - 20.4 ps against 15 ps
     - five at tt (below), none yet at ss_cold
   * - stretch_mismatch at ss_cold and ff_hot
     - 126.5 to 137.1 and 122.5 to 130.7 against 123.84 to 134.16
     - one at tt (the ramp2 replica), none yet at the other corners
   * - intercept_mismatch at ss_cold
     - 35.8 to 172.8 ps against +-150 ps
     - none
   * - comparator_offset at ss_cold
     - sigma 0.714 mV against 0.67 mV
     - none
   * - jitter (stretch row)
     - 10.95 ps at tt against 5 ps
     - none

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
- Not fixed yet. A lower pole on source_gate works against the wake, so the fix is more likely a
  quieter sink. No attempt has been recorded.

Comparator offset at the slow corner
------------------------------------

- Failed: over 30 mismatch samples at ss_cold the residual offset has a sigma of 0.714 mV against
  0.67 mV (0.098 mV at tt, 0.266 mV at ff_hot, ``signoff sim signoff/figslope.toml comparator
  --corner C --samples 30``). Most samples sit at 1.25 to 1.5 mV; seven reach 2 to 4 mV and take
  7.5 to 11 ns to decide.
- Cause (not yet confirmed by a run): the second stage's tail is left about 0.1 V at 1.62 V and
  0 C, so mismatch pushes it towards triode and the stage loses gain. The same samples widen the
  intercept's spread at ss_cold.
- Not fixed yet; no attempt has been recorded.
