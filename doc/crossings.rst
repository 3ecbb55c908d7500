Crossings and supplies apart
============================

The locked corners join slow transistors with low supply, cold and high R and C (ss_cold), and
fast transistors with high supply, heat and low R and C (ff_hot). A block can also fail where
those pairings split. We ran each block's shortest bench once at the crossings that the locked
corners leave out, and the sleep and convert benches with VDDA and VPWR 50 mV apart (design
review R10). These runs are made outside CI and are not repeated by ``make test``.

Every figure below is from ``signoff sim`` on the schematics (every analog block on transistors,
estimated wire loads, no layout extracted), one run at a time with one ngspice thread
(``-j 1``), fixed seeds. Each run wrote its report and logs to its own ``--out`` folder, named in
the command. A figure is given as signoff printed it in its row line.

Crossings
---------

Three crossings move one setting of a locked corner with ``--at``. Passives against transistors
can't be expressed that way, because res and cap belong to the corner. crossings/figslope.toml
includes signoff/figslope.toml and adds the two corners ff_rc_high and ss_rc_low
(``signoff validate crossings/figslope.toml`` accepts it). It sits outside signoff/ because CI
runs every configuration there. The header of each run's run.sp was checked for the process,
supply, temperature and the res and cap files.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDDA, VPWR (V)
     - Temperature (C)
     - R and C
     - Selected by
   * - ss_hot
     - ss
     - 1.62, 1.62
     - 105
     - high
     - ``signoff/figslope.toml --corner ss_cold --at temp=105``
   * - ff_low_hot
     - ff
     - 1.62, 1.62
     - 105
     - low
     - ``signoff/figslope.toml --corner ff_hot --at vdd=1.62 --at vdd_logic=1.62``
   * - ff_cold
     - ff
     - 1.98, 1.98
     - 0
     - low
     - ``signoff/figslope.toml --corner ff_hot --at temp=0``
   * - ff_rc_high
     - ff
     - 1.98, 1.98
     - 105
     - high
     - ``crossings/figslope.toml --corner ff_rc_high``
   * - ss_rc_low
     - ss
     - 1.62, 1.62
     - 0
     - low
     - ``crossings/figslope.toml --corner ss_rc_low``

At ff_low_hot both supplies were set to 1.62 V, since they are one supply at two pins.

Sources
-------

The sources bench holds caparray and resetsw too, so it covers those blocks. The row
sources_margin_low_supply reruns the bench at VDDA 1.62 V. I1 (i1_ua) is printed by the bench
and judged by no row. It is given because the misses follow it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - margin_units_mv
     - current_ratio
     - margin_ramp1_mv
     - margin_ramp2_mv
     - margin_ramp1_mv at 1.62 V
     - i1_ua
     - Met
     - Command
   * - Limit
     - at least 50 mV
     - 15.888 to 16.112
     - at least 50 mV
     - at least 50 mV
     - at least 50 mV
     - none
     -
     -
   * - ss_hot
     - 255.2122
     - 16.02327
     - 526.8724
     - 505.6726
     - 526.8724
     - 30.55
     - all
     - ``signoff sim signoff/figslope.toml sources --corner ss_cold --at temp=105 -j 1 --out build/x_sources_ss_hot``
   * - ff_low_hot
     - 263.7306
     - 16.00933
     - 334.0907
     - 321.0532
     - 334.0907
     - 37.46
     - all
     - ``signoff sim signoff/figslope.toml sources --corner ff_hot --at vdd=1.62 --at vdd_logic=1.62 -j 1 --out build/x_sources_ff_low_hot``
   * - ff_cold
     - 430.8088
     - 16.01647
     - 421.8661
     - 402.7155
     - 456.3322
     - 50.21
     - all
     - ``signoff sim signoff/figslope.toml sources --corner ff_hot --at temp=0 -j 1 --out build/x_sources_ff_cold``
   * - ff_rc_high
     - 708.447
     - 16.11926
     - 482.1953
     - 470.0202
     - 483.7006
     - 29.22
     - current_ratio missed
     - ``signoff sim crossings/figslope.toml sources --corner ff_rc_high -j 1 --out build/x_sources_ff_rc_high``
   * - ss_rc_low
     - 18.58957
     - 15.70604
     - 498.4721
     - 470.4798
     - 498.4721
     - 46.54
     - sources_margin and current_ratio missed
     - ``signoff sim crossings/figslope.toml sources --corner ss_rc_low -j 1 --out build/x_sources_ss_rc_low``

Comparator
----------

The comparator bench biases the block from an ideal 10 uA. comparator_offset is a mismatch row
of 30 samples in CI. At the crossings it was run with ``--samples 10``, so its figure is the
sigma of 10 samples, and the other figures come from the nominal run of the same command. For
comparison, ff_hot was run the same way and gave a sigma of 0.2933803 mV over 10 samples
(0.292 mV over 30 in the whole run). comparator_current is judged at tt only, so its figure is
shown here and not judged.

.. list-table::
   :header-rows: 1

   * - Crossing
     - delay_ns
     - delay_spread_ns
     - range_top_v
     - offset_mv, sigma of 10
     - isleep_ua
     - iq_ua
     - Met
     - Command
   * - Limit
     - at most 10 ns
     - at most 0.8 ns
     - at least 0.75 V
     - at most 0.67 mV
     - at most 0.2 uA
     - 70 uA at tt
     -
     -
   * - ss_hot
     - 7.218
     - 0.122
     - 0.75
     - 0.1867786
     - 0.02459274
     - 48.83732
     - all
     - ``signoff sim signoff/figslope.toml comparator --corner ss_cold --at temp=105 --samples 10 -j 1 --out build/x_comparator_ss_hot``
   * - ff_low_hot
     - 4.763
     - 0.1251
     - 0.75
     - 0.2704373
     - 0.01986358
     - 48.91922
     - all
     - ``signoff sim signoff/figslope.toml comparator --corner ff_hot --at vdd=1.62 --at vdd_logic=1.62 --samples 10 -j 1 --out build/x_comparator_ff_low_hot``
   * - ff_cold
     - 4.3784
     - 0.0449
     - 0.75
     - 0.1053369
     - 0.01772972
     - 48.73943
     - all
     - ``signoff sim signoff/figslope.toml comparator --corner ff_hot --at temp=0 --samples 10 -j 1 --out build/x_comparator_ff_cold``
   * - ff_rc_high
     - 4.9736
     - 0.2011
     - 0.75
     - 1.558844
     - 0.0189856
     - 49.43284
     - comparator_offset missed
     - ``signoff sim crossings/figslope.toml comparator --corner ff_rc_high --samples 10 -j 1 --out build/x_comparator_ff_rc_high``
   * - ss_rc_low
     - 6.1257
     - 0.0677
     - 0.75
     - 0.08459897
     - 0.02353849
     - 47.95266
     - all
     - ``signoff sim crossings/figslope.toml comparator --corner ss_rc_low --samples 10 -j 1 --out build/x_comparator_ss_rc_low``
   * - ff_hot
     - 4.0404
     - 0.2135
     - 0.75
     - 0.2933803
     - 0.01818541
     - 49.44545
     - all
     - ``signoff sim signoff/figslope.toml comparator --corner ff_hot --samples 10 -j 2 --out build/x_comparator_ff_hot_10``

Bias start-up
-------------

The startup bench runs the bias with its real loads. I1 (i1_ua) is printed by the bench and
judged by no row.

.. list-table::
   :header-rows: 1

   * - Crossing
     - settle_ns
     - isleep_ua
     - wake_half_pct_ns
     - i1_ua
     - Met
     - Command
   * - Limit
     - at most 100 ns
     - at most 0.2 uA
     - at most 45 ns
     - none
     -
     -
   * - ss_hot
     - 62.85397
     - 0.000340172
     - 55.736
     - 30.23
     - bias_wake missed
     - ``signoff sim signoff/figslope.toml startup --corner ss_cold --at temp=105 -j 1 --out build/x_startup_ss_hot``
   * - ff_low_hot
     - 53.90431
     - 0.001159831
     - 48.233
     - 37.39
     - bias_wake missed
     - ``signoff sim signoff/figslope.toml startup --corner ff_hot --at vdd=1.62 --at vdd_logic=1.62 -j 1 --out build/x_startup_ff_low_hot``
   * - ff_cold
     - 42.69906
     - 9.994448e-05
     - 37.718
     - 49.91
     - all
     - ``signoff sim signoff/figslope.toml startup --corner ff_hot --at temp=0 -j 1 --out build/x_startup_ff_cold``
   * - ff_rc_high
     - 61.98837
     - 0.001423094
     - 58.613
     - 28.95
     - bias_wake missed
     - ``signoff sim crossings/figslope.toml startup --corner ff_rc_high -j 1 --out build/x_startup_ff_rc_high``
   * - ss_rc_low
     - 44.98313
     - 6.308358e-05
     - 35.467
     - 46.59
     - all
     - ``signoff sim crossings/figslope.toml startup --corner ss_rc_low -j 1 --out build/x_startup_ss_rc_low``

Sleep
-----

The sleep bench runs the whole macro asleep with start and stop at 250 MHz, and reads the analog
supply current.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ivdda_ua
     - Met
     - Command
   * - Limit
     - at most 1 uA
     -
     -
   * - ss_hot
     - 0.0472551
     - yes
     - ``signoff sim signoff/figslope.toml sleep --corner ss_cold --at temp=105 -j 1 --out build/x_sleep_ss_hot_locked``
   * - ff_low_hot
     - 0.0178227
     - yes
     - ``signoff sim signoff/figslope.toml sleep --corner ff_hot --at vdd=1.62 --at vdd_logic=1.62 -j 1 --out build/x_sleep_ff_low_hot``
   * - ff_cold
     - 0.0318333
     - yes
     - ``signoff sim signoff/figslope.toml sleep --corner ff_hot --at temp=0 -j 1 --out build/x_sleep_ff_cold``
   * - ff_rc_high
     - 0.0790925
     - yes
     - ``signoff sim crossings/figslope.toml sleep --corner ff_rc_high -j 1 --out build/x_sleep_ff_rc_high``
   * - ss_rc_low
     - 0.0620073
     - yes
     - ``signoff sim crossings/figslope.toml sleep --corner ss_rc_low -j 1 --out build/x_sleep_ss_rc_low``

R and C do not enter the sleep current. ff_rc_high reads the same 0.0790925 uA as ff_hot, and
ss_rc_low 0.0620073 uA against 0.0620072 uA at ss_cold (the joined runs below).

Supplies apart
--------------

VDDA and VPWR were set 50 mV apart both ways: VPWR through ``--at vdd_logic``, VDDA through
``--at vdd``, the other supply staying at the corner's value. The sleep bench ran at all three
locked corners and the convert bench at tt. The joined runs give the same benches with the two
supplies equal, from the same version of the circuit.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - VDDA, VPWR (V)
     - Figures
     - Limit
     - Met
     - Command
   * - sleep, tt
     - 1.8, 1.8
     - ivdda_ua 0.0216558 (joined)
     - at most 1 uA
     - yes
     - ``signoff sim signoff/figslope.toml sleep -j 1 --out build/x_sleep_locked``
   * - sleep, tt
     - 1.8, 1.75
     - ivdda_ua 0.0208882
     - at most 1 uA
     - yes
     - ``signoff sim signoff/figslope.toml sleep --corner tt --at vdd_logic=1.75 -j 1 --out build/x_sleep_tt_vpwr175``
   * - sleep, tt
     - 1.8, 1.85
     - ivdda_ua 0.0219341
     - at most 1 uA
     - yes
     - ``signoff sim signoff/figslope.toml sleep --corner tt --at vdd_logic=1.85 -j 1 --out build/x_sleep_tt_vpwr185``
   * - sleep, ff_hot
     - 1.98, 1.98
     - ivdda_ua 0.0790925 (joined)
     - at most 1 uA
     - yes
     - ``signoff sim signoff/figslope.toml sleep -j 1 --out build/x_sleep_locked``
   * - sleep, ff_hot
     - 1.98, 1.93
     - ivdda_ua 0.103037
     - at most 1 uA
     - yes
     - ``signoff sim signoff/figslope.toml sleep --corner ff_hot --at vdd_logic=1.93 -j 1 --out build/x_sleep_ff_vpwr193``
   * - sleep, ff_hot
     - 1.93, 1.98
     - ivdda_ua 0.0645732
     - at most 1 uA
     - yes
     - ``signoff sim signoff/figslope.toml sleep --corner ff_hot --at vdd=1.93 -j 1 --out build/x_sleep_ff_vdda193``
   * - sleep, ss_cold
     - 1.62, 1.62
     - ivdda_ua 0.0620072 (joined)
     - at most 1 uA
     - yes
     - ``signoff sim signoff/figslope.toml sleep -j 1 --out build/x_sleep_locked``
   * - sleep, ss_cold
     - 1.62, 1.57
     - ivdda_ua 0.0624322
     - at most 1 uA
     - yes
     - ``signoff sim signoff/figslope.toml sleep --corner ss_cold --at vdd_logic=1.57 -j 1 --out build/x_sleep_ss_vpwr157``
   * - sleep, ss_cold
     - 1.57, 1.62
     - ivdda_ua 0.0591598
     - at most 1 uA
     - yes
     - ``signoff sim signoff/figslope.toml sleep --corner ss_cold --at vdd=1.57 -j 1 --out build/x_sleep_ss_vdda157``
   * - convert, tt
     - 1.8, 1.8
     - code_error_lsb 2.75, stretch 129.684, inl_ps 12.3527, intercept_ps 56.4435,
       ivdda_ua 181.56 (joined)
     - 9 LSB, 123.84 to 134.16, 15 ps, +-150 ps, 200 uA
     - all
     - ``signoff sim signoff/figslope.toml convert --corner tt -j 1 --out build/x_convert_tt``
   * - convert, tt
     - 1.8, 1.75
     - code_error_lsb 2.75, stretch 129.645, inl_ps 11.1611, intercept_ps 56.7641,
       ivdda_ua 181.557
     - 9 LSB, 123.84 to 134.16, 15 ps, +-150 ps, 200 uA
     - all
     - ``signoff sim signoff/figslope.toml convert --corner tt --at vdd_logic=1.75 -j 1 --out build/x_convert_tt_vpwr175``
   * - convert, tt
     - 1.8, 1.85
     - code_error_lsb 2.75, stretch 129.645, inl_ps 11.1616, intercept_ps 56.7706,
       ivdda_ua 181.559
     - 9 LSB, 123.84 to 134.16, 15 ps, +-150 ps, 200 uA
     - all
     - ``signoff sim signoff/figslope.toml convert --corner tt --at vdd_logic=1.85 -j 1 --out build/x_convert_tt_vpwr185``

With VPWR 50 mV below VDDA at ff_hot the analog sleep current rises by about a third, to
0.103 uA, which is still a tenth of the limit. With VDDA 50 mV below VPWR it falls to 0.065 uA,
and at tt and ss_cold either way moves it by less than 4 nA.

At tt every convert row is met in both directions. The only conversion that moved is the 0.1 ns
one, whose crossing is 18.657 ns after start with the supplies joined and 18.847 and 18.848 ns
with VPWR at 1.75 and 1.85 V (post.log of each run). Its code goes from 4 to 5, which changes
stretch, inl_ps and intercept_ps slightly, and code_error_lsb stays at 2.75. The shift is the
same in both directions, so it does not follow the supply difference. Its cause was not looked
for. The 0.1 ns conversion is the one that is known to be sensitive to the time step ("Bench
notes" in doc/failures.rst).

Misses
------

Four rows are missed at the crossings. None is mended. CI judges these rows at the locked
corners only, so the misses below show in these runs alone.

- bias_wake at ss_hot (55.736 ns), ff_low_hot (48.233 ns) and ff_rc_high (58.613 ns) against
  45 ns. The row is already missed at ff_hot (51.0 ns in the whole run, "Wake of the source gate"
  in doc/failures.rst). It is met at the two cold crossings (35.5 and 37.7 ns). The wake is
  slowest where I1 is lowest: high R at 105 C gives 29 to 30 uA, against 46.6 and 49.9 uA at
  the cold crossings. No run was made to split the cause further.
- current_ratio at ff_rc_high: 16.11926 against at most 16.112. I1 is 29.22 uA there. The
  stack's ratio rises as I1 falls ("Spread of the stretch factor over mismatch" in
  doc/failures.rst gives 16.13 at 30 uA at tt), so the drop of I1 with high R (from 38.9 uA at
  ff_hot) is the likely cause. It was not confirmed by a separate run.
- sources_margin and current_ratio at ss_rc_low: 18.58957 mV against at least 50 mV, and
  15.70604 against at least 15.888. Low R lifts I1 to 46.54 uA (37.1 uA at ss_cold in doc/failures.rst), low C lifts
  the top of ramp1 to 0.478 V (ramp1_top_v), and s1 sits at 1.257 V (s1_v), so the units have
  0.36 V across them at 1.62 V. The four parallel units have 18.6 mV of margin and the bottom of
  the stack 19.0 mV, so the ratio most likely falls with their output resistance. Every convert figure at
  ss_rc_low is therefore in doubt, and the whole circuit's intercept is over 150 ps there
  (failing). convert was not run there for this page.
- comparator_offset at ff_rc_high: a sigma of 1.558844 mV over 10 samples against 0.67 mV
  (0.2933803 mV at ff_hot over the same 10 samples). The samples range from -3.3716 to
  2.4848 mV. Scratch copies of the run.sp of samples 2 and 3 (with signoff's start-up file)
  gave the bench's figures exactly and point to the first stage's load resistors:

  * 125 ns of auto-zero before the offset conversion in place of 25 ns: -3.0679 and 2.0742 mV
    against -3.3716 and 2.4848 mV, so it is not settling.
  * Sample 2 with high R and low C: -3.3955 mV. With low R and high C: -1.9093 mV. With low R
    and low C, which is ff_hot: -2.0361 mV. R sets it, C does not.
  * xrload1 and xrload2 shortened from l = 34 to l = 26 um, close to their ff_hot value:
    -1.3529 and -0.4777 mV.
  * The nominal operating point in auto-zero, with the ramps at VSSA, puts s1a at 0.426 V with high R
    against 0.319 V with low R. xmin1 then has 22 mV between Vds and Vdsat, against 110 mV.

  The input pair thus sits at the edge of triode while the offset is stored. The circuit was not
  changed.

After the misses
----------------

The runs above were made on the schematics with estimated wire loads, before the core was drawn.
Two of the misses were then taken up, and the benches rerun on the present schematics (block
benches use the schematics, bench/core_schematic.spice):

- comparator_offset at ff_rc_high is mended. The first stage's loads are now 23 kohm (l = 26),
  and ``signoff sim crossings/figslope.toml comparator --corner ff_rc_high --samples 10`` reads
  0.2179348 mV, with every other comparator row met there (delay 7.0783 ns, spread 0.1183 ns).
- The sources misses stand. ``signoff sim crossings/figslope.toml sources --corner
  ff_rc_high,ss_rc_low`` reads sources_margin 15.68834 mV and current_ratio 15.68169 at
  ss_rc_low, and current_ratio 16.119 at ff_rc_high. The beta multiplier's current follows the
  resistor corner, which no locked corner pairs against the transistors. They are listed in
  signoff/pending (crossing-ss-rc-low, crossing-ff-rc-high), with the bias_wake misses at the
  hot crossings.
- Short intervals at ff_rc_high, on the extracted core with the logic (bench short of
  crossings/figslope.toml, 0.1, 0.12 and 0.15 ns at 4 MS/s, row short_codes):
  ``signoff sim crossings/figslope.toml short --corner ff_rc_high`` reads missing_codes 2. The
  0.1 ns interval gives no crossing; the logic returns over after 96 counts, past the next
  start, so the 0.12 ns interval reads over too, and the 0.15 ns one converts. I1 is at its
  lowest there and its window at its shortest, and ramp1 ends the 0.1 ns window at its designed
  pedestal, under ramp2, so the comparator is never armed. Three attempts are in
  doc/failures.rst ("Short intervals with R and C high at ff"); the miss stands in
  signoff/pending (crossing-ff-rc-high).
- Phases of free-running start and stop through clear's fall, at the locked corners (bench
  phase_sweep of crossings/figslope.toml, the core and bias with clear from a buf_2 as the logic
  drives it, the pins stepped by 5 ps a cycle at 0.3, 0.7, 1.25 and 1.5 ns, rows
  phase_sweep_wrong and phase_sweep_locked): ``signoff sim crossings/figslope.toml
  phase_sweep --corner C`` on the present design at tt, ss_cold and ff_hot. At ss_cold and
  1.5 ns the aborted phases span 2.06 ns, more than the 2 ns by which the logic moves clear's
  fall, so 21 phases lock (the starts 0.30 to 0.36 ns after clear's fall and their twins 2 ns
  away) and give no code, and two beside them read -18.5 and -15.3 ps (failing,
  signoff/pending crossing-phase-sweep). At tt no phase is wrong and none locked (worst window
  10.7 ps); at ff_hot none either (worst 8.5 ps). The attempts are in doc/failures.rst ("Free-running pins at a
  fixed phase").

Not run
-------

- convert, wake, mismatch and jitter at the crossings. The crossings take each block's shortest
  bench, and convert takes about 9 minutes a corner.
- comparator_offset over 30 samples at the crossings. 10 samples were run, so each sigma is
  known to about 25%.
- convert with the supplies apart at ss_cold and ff_hot. It was run at tt only.
- The logic benches (logic, logic_cosim), which no analog crossing bears on.
- Any extracted netlist. The crossings were run before the core was drawn, and the block benches
  stay on the schematics.
