Model of the converter
======================

figslope/model.py computes each conversion from the two ramps and the comparator, with
parameters that the model bench fits at each corner from block decks of the extracted core. We
use it for the code-density DNL and INL, which would take far too long on transistors, and to
see which term moves the stretch factor.

Equations
---------

With S1 = I1/C1 and S2 = I2/C2, a conversion of interval dT runs as follows.

- ramp1, read 3 ns after stop, is P1 + X1 (1 - k1 X1 / 2), with
  X1 = S1 (dT - w1 (1 - exp(-dT / t1))). P1 holds the reset and steering pedestals, w1 is the
  window that I1's edges lose once settled (a negative w1 is a gain) and k1 is the droop of I1
  against its ramp's level.
- ramp2, at time t after stop, is P2 + X2 (1 - k2 X2 / 2), with
  X2 = S2 (t - w2 (1 - exp(-t / t2))).
- The held ramp1 rises by r per second from its reading on.
- The comparator trips when ramp2 exceeds ramp1 by its offset, and decides d0 + dv V later,
  where V is ramp1 at that moment.
- The crossing time tx is dT plus the time from stop to the trip plus the delay. The code is
  floor((tx + phase) / 4 ns), where phase is the time from the last clock edge to start.
- The stretch factor is the least-squares slope of tx against dT over 0.1 to 1.5 ns.

The input-referred noise of one conversion has a variance of
ns dT + (nb dT)^2 + (vc^2 + vr^2 + vaz^2) / S1^2: the source devices' white noise over both
windows, the bias noise as a gain error over the ramp1 window, and the comparator, reset and
auto-zero noise voltages.

Parameters
----------

The bench writes one JSON file a corner (model.json in its run folder), every value in SI units.

.. list-table::
   :header-rows: 1

   * - Keys
     - Meaning
     - Source
   * - c1_f, c2_f
     - C1 and C2: MIM units and wiring on each ramp
     - extracted netlist, MIM unit from an AC run at the corner
   * - i1_a, i2_a
     - I1 and I2, as the fitted slopes times C1 and C2
     - ramps deck
   * - pedestal1_v, window1_s, settle1_s, droop1_per_v
     - P1, w1, t1, k1
     - ramps deck, held ramp1 of seven frames (0.1 to 1.3 ns)
   * - pedestal2_v, window2_s, settle2_s, droop2_per_v, ramp2_from_s
     - P2, w2, t2, k2, and the start of the fit (6 ns after stop)
     - ramps deck, ramp2 of the 1.3 ns frame up to the ramps' meeting
   * - read_s, hold_rise_v_per_s
     - 3 ns and r
     - ramps deck, ramp1 of the 1.3 ns frame from 10 ns after stop
   * - offset_v, delay_s, delay_per_v
     - offset, d0 and dv
     - ramps deck, three decisions at two slopes and two levels
   * - noise_sources_s2_per_s, noise_bias_per_s, noise_comparator_v, noise_reset_v, noise_autozero_v
     - ns, nb, vc, vr and vaz
     - bench/jitter.sp (schematic core) through figslope.jitter at 1.5 ns

I1 and I2 carry the junctions of the devices on the ramps, because C1 and C2 count only the MIM
units and the wiring. Their ratio is therefore near 15.2 rather than the 16 of the source units
(bench sources).

Model bench
-----------

``signoff sim signoff/figslope.toml model`` runs figslope/model_bench.py once a corner. It
simulates bench/model_ramps.sp on the extracted core and the bias schematic, both from the netlist that signoff gives it, fits the model,
runs bench/jitter.sp for the noise, and then converts 0.1 and 1.5 ns on transistors with
bench/mismatch.sp on the same netlist. Nothing is shared between runs. Any ngspice error, a
missing output, a run that ends early or a failed fit makes it exit with 1.

The ramps deck converts one interval a frame. Five frames end 7 ns after start, once ramp1's
held level can be read. Frame S (0.15 ns) and frame L (1.3 ns) run to the decision, and frame F (0.15 ns)
adds an ideal 2.5 uA to ramp2, which nearly doubles its slope. The delay of each decision is
taken from the ramps' meeting in the node voltages, so three decisions give d0, dv and the
offset.

Results
-------

From ``make model`` (``signoff sim signoff/figslope.toml model -j 3``, extracted core, one
ngspice thread a corner):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Stretch over the 0.1 and 1.5 ns pair, model
     - 127.81
     - 129.05
     - 124.16
   * - Stretch over the pair, transistors
     - 127.63
     - 129.44
     - 123.74
   * - stretch_error_pct (limit 1)
     - 0.14
     - 0.30
     - 0.34
   * - Stretch of the model, best fit (model_stretch, 123.84 to 134.16)
     - 128.04
     - 128.44
     - 125.86
   * - I1/I2 of the fit, with C1 and C2 drawn
     - 15.18
     - 15.17
     - 14.60
   * - Held ramp1's rise (mV/ns)
     - 0.080
     - 0.061
     - 0.074
   * - Input-referred noise at 1.5 ns (ps rms)
     - 8.0
     - 6.7
     - 10.9
   * - Bench time (s), three corners at once
     - 164
     - 164
     - 164

The held ramp1 rises through the whole second slope, so ramp2 gains on it more slowly than its
own slope. That adds about 5% to the stretch factor (at tt, 1 + S1/S2 is 122.10, and 127.91 with
the rise), and the model would miss the transistors by that much without it. The rise is 4.6% of
ramp2's slope at tt, and it stayed 4.6% when the planted fault stack_unit_bypassed made I2 43%
larger (0.115 against 2.507 mV/ns, ``signoff run signoff/figslope.toml --only faults``). It is
therefore ramp2 coupling into the held ramp1 rather than a leakage.

From ``make dnl`` (model, 10^6 conversions, dT uniform from 0.1 to 1.5 ns, seed 1, with the
model's noise, offset and clock phase; two codes at each end are left out):

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - DNL (LSB)
     - INL (LSB)
     - Counting error (LSB)
   * - tt
     - 44
     - 0.179
     - 0.397
     - 0.007
   * - ss_cold
     - 44
     - 0.141
     - 0.164
     - 0.007
   * - ff_hot
     - 42
     - 0.229
     - 0.869
     - 0.007

The DNL and INL follow the model's curvature terms, the settling of the I1 window (w1, t1) and
the droops. The fit trades these against one another, so no single term carries them at every
corner.

Agreement at ss_cold
--------------------

The model holds no term for the comparator's recovery from an overdrive. With the second
conversion of bench/mismatch.sp started 20 ns after clear rose, the model's pair stretch fell
1.16% below the transistors' at ss_cold. On a copy of that deck with the ramps saved, the 1.5 ns
conversion decided 17.43 ns after the ramps met, against 15.89 ns for the 0.1 ns one, whose
ramp2 had run 16 ns past ramp1 before the reset. On copies of the ramps deck at ss_cold, a 1.5 ns
frame decided 15.88 ns after the meeting with 33 ns of auto-zero and 18.26 ns after it with
21 ns. The deck now starts its second conversion 50 ns after clear rises, as a conversion at
4 MS/s does after one of 1.25 ns or less, and the model meets the transistors within 0.30% there.

A start sooner after the reset is still slower at ss_cold. At 4 MS/s a conversion that follows
a 1.5 ns one there gets about 17 ns of auto-zero, and its crossing comes about 2 ns (half a
count) late. No bench converts in that order.

Planted fault
-------------

tests/faults/stack_unit_bypassed.patch puts the source of XU8 on n6, which leaves the I2 stack
three units long. The fault's build draws the core again from the patched schematic, so the
extracted core of the model bench carries it. Under it the model's stretch factor is 89.89,
90.74 and 88.21 at tt, ss_cold and ff_hot, and row model_stretch fails at every corner
(``signoff run signoff/figslope.toml --only faults``). The model still follows the transistors
there, within 0.20% at tt and 0.06% at ff_hot.
