figslope datasheet
==================

This file is written by ``make datasheet`` (figslope/datasheet.py). Do not edit it. The figures
and plots come from ``.ci/run on a clean clone of commit 893d84d, whose later release of the stop latch was not kept (its supply current at 4 MS/s read 200.68 uA at tt)``, and the code density from the
model that its model bench fitted at each corner.

figslope is a SKY130 hard macro for clock-skew and droop monitors. It is a dual-slope
time-stretching TDC: I1 charges C1 from start to stop, then I1/16 charges C2 = 8 C1 until an
auto-zeroed comparator sees the two ramps meet, 129 dT after start. A counter on the 250 MHz
clock resolves that time, so a 0.1 to 1.5 ns interval reads as a count with a 31 ps step.
The macro sleeps between bursts and gives its first code within 300 ns of waking.

Ports
-----

===========  =========  ======================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================
Port         Direction  Description
===========  =========  ======================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================
VDDA, VSSA   supply     analog supply, 1.62 to 1.98 V
VPWR, VGND   supply     logic supply, the same supply as VDDA at separate pins, joined within 50 mV
start, stop  in         rising edges bound dT, caught by edge latches, so pulses of 1 ns or more serve. In the extraction of the drawn core (signoff extract signoff/core.toml core) start carries 42.5 fF of wiring and stop 42.1 fF, 5.0 fF of it between the two, and each pin drives the gates of four transistors (W = 1.68 um, L = 0.15 and 0.18 um). The rows are met with each pin driven through 50 Ω from edges of 50 ps, as the benches drive them; with sky130_fd_sc_hd__buf_2 drivers the intercept and deviation at ss_cold are over their limits (failing).
clk          in         250 MHz counting clock; must run through sleep and wake
rst_n        in         asynchronous reset of the logic, active low
sleep        in         high is power-down; sets a flag in the logic asynchronously, and the OR of pin and flag (sleep_held) clamps the bias and turns the steering off
code[7:0]    out        count from start to crossing; held until the next code
valid        out        one-cycle strobe with each code; none for a conversion cut by sleep or ended by early
early        out        the stop latch fired before the start latch (a stop ahead of its start, as when the converter arms between a start edge and its stop edge), or the start edge came while the converter was being armed (up to 0.36 ns after clear's fall at the core at ss_cold); that conversion gives no code and no valid, early stays high until the next code, and each such conversion moves the fall of clear, which arms the converter, by half a clock. Start and stop may therefore be free-running clocks: with their phase walking through clear's fall they convert within the stretch and deviation limits at every corner (bench walk, 0.3 to 1.25 ns), and at fixed phases where a stop edge meets clear's fall they give their codes within 15 ps of an isolated conversion after at most one early flag (benches phase_a to phase_d at 1.25 ns, phase_e and phase_f at 1.5 ns). In the core with clear driven as the logic drives it, at 1.5 ns and ss_cold, a band of phases about 55 ps wide gives no code at all, because the phases that abort span 2.06 ns there, more than the 2 ns by which the logic moves clear's fall (bench phase_sweep of crossings/figslope.toml, outside CI; failing, signoff/pending)
over         out        no crossing within 96 counts of start (missing or late stop); code 255
ready        out        converter armed and auto-zeroed: rises on the rising clk edge after the converter's release, once the comparator has auto-zeroed for 26 ns or more; a start at any time after ready converts within the limits (bench rearm)
===========  =========  ======================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================

Operating conditions
--------------------

Every row is judged at these corners unless the table says otherwise.

=======  =======  ==========  ===============  =========  ==========
Corner   Process  Supply (V)  Temperature (C)  Resistors  Capacitors
=======  =======  ==========  ===============  =========  ==========
tt       tt       1.8         27               typical    typical
ss_cold  ss       1.62        0                high       high
ff_hot   ff       1.98        105              low        low
=======  =======  ==========  ===============  =========  ==========

Figures
-------

The worst figure over the corners (or over the mismatch statistic) is given with its corner.
Extracted core means that the run's cells.spice held the drawn core as Magic extracted it, with its wiring capacitance; the bias and the logic cells stay schematics.
Printed rows gate nothing.

=========================  ================================================================================================================================================  ======================  =========  ===========================  ==============  ==========================
Row                        What                                                                                                                                              Limit                   Worst      Corner                       Source          Status
=========================  ================================================================================================================================================  ======================  =========  ===========================  ==============  ==========================
function_typical           Code error against 129 dT / 4 ns, whole circuit                                                                                                   max 9 LSB               2.329      tt                           extracted core  met
function                   Code error against 129 dT / 4 ns, whole circuit, every corner                                                                                     max 9 LSB               4.692      ss_cold                      extracted core  met
stretch                    Stretch factor, 129 +-4%, best fit of crossing times                                                                                              min 123.84, max 134.16  129.4      tt                           extracted core  met
stretch_mismatch           Stretch factor, mean +-3 sigma of mismatch                                                                                                        min 123.84, max 134.16  none                                    extracted core  no value (signoff/pending)
linearity                  Deviation from the best-fit line, 0.1 to 1.5 ns, input-referred                                                                                   max 15 ps               10.47      ff_hot                       extracted core  met
intercept                  Zero-interval error, intercept of the best-fit line, input-referred                                                                               min -150, max 150 ps    140.9      ss_cold                      extracted core  met
intercept_mismatch         Zero-interval error, mean +-3 sigma of mismatch                                                                                                   min -150, max 150 ps    none                                    extracted core  no value (signoff/pending)
wake                       Code of 1.5 ns started 60 ns after power-down release, against its settled code                                                                   max 1 LSB               0.07336    ss_cold                      extracted core  met
first_code                 Power-down release to the first valid code                                                                                                        max 300 ns              283.6      ss_cold                      extracted core  met
sleep_current              Analog supply current in power-down                                                                                                               max 1 uA                0.0899     ff_hot                       extracted core  met
active_current             Analog supply current, converting back to back at 4 MS/s                                                                                          max 200 uA              200.7      tt                           extracted core  missed
startup                    Bias within 1% of its final current, from supply ramp and from power-down release                                                                 max 100 ns              54.53      ss_cold                      schematic       met
model_agreement            Model stretch factor against the transistors                                                                                                      max 1 %                 0.7913     ss_cold                      model           met
logic_bench                Failed checks of the self-checking logic bench                                                                                                    max 0                   0          tt                           RTL             met
logic_reset                Unknown outputs after reset, Icarus                                                                                                               max 0                   0          tt                           RTL             met
flow_slack                 Worst setup and hold slack of the routed logic, slow and fast corners, 5% derate                                                                  min 0 ns                0.1998     tt                           routed logic    met
flow_route                 Routing and antenna violations of the routed logic                                                                                                max 0                   0          tt                           routed logic    met
jitter                     Single-shot jitter, input-referred, an estimate from .noise                                                                                       max 5 ps                10.84      ff_hot                       schematic       missed
dnl                        Code-density DNL from the model over a long random record                                                                                         printed LSB             0.2003     ff_hot                       model           printed
logic_power                Logic power reported by the layout flow                                                                                                           printed uW              855.6      tt                           routed logic    printed
comparator_delay           Comparator delay on a 1.3 mV/ns ramp, worst over ramp1 levels                                                                                     max 10 ns               6.996      ss_cold                      schematic       met
comparator_delay_spread    Comparator delay change over ramp1 levels 0.02 to 0.4 V (6 ps at the input)                                                                       max 0.8 ns              0.0862     ss_cold                      schematic       met
comparator_range           Highest ramp1 level at which the comparator still decides                                                                                         min 0.75 V              0.75       tt                           schematic       met
comparator_offset          Residual comparator offset after auto-zero, sigma of mismatch (3 sigma 2 mV)                                                                      max 0.67 mV             0.1816     ff_hot, sigma of 30 samples  schematic       met
comparator_sleep           Comparator supply current in power-down                                                                                                           max 0.2 uA              0.02447    ss_cold                      schematic       met
comparator_current         Comparator supply current awake                                                                                                                   max 70 uA               48.63      tt                           schematic       met
bias_sleep                 Bias supply current in power-down                                                                                                                 max 0.2 uA              0.001423   ff_hot                       schematic       met
bias_wake                  Source current within 0.5% of its final value after sleep_held falls                                                                              max 45 ns               50.65      ff_hot                       schematic       missed
sources_margin             Saturation margin of the source units with the ramps at the top of their range                                                                    min 50 mV               82.33      ss_cold                      schematic       met
current_ratio              I1/I2 of the source units at the ramps' working levels, 16 within 0.7%                                                                            min 15.888, max 16.112  15.89      ss_cold                      schematic       met
steering_margin_ramp1      Saturation margin of the I1 steering cascode with ramp1 at the top of its range                                                                   min 50 mV               321.5      ff_hot                       schematic       met
steering_margin_ramp2      Saturation margin of the I2 steering cascode with ramp2 at ramp1's top                                                                            min 50 mV               309.6      ff_hot                       schematic       met
sources_margin_low_supply  I1 steering cascode margin at 1.62 V, which at ff_hot is ff, 1.62 V and 105 C                                                                     min 50 mV               324.4      ff_hot vdd=1.62              schematic       met
cosim_codes                Codes of the cosimulated logic against crossings placed a known number of clocks after start                                                      max 0 count             0          tt                           schematic       met
cosim_bit_order            Code bits out of order between the cosimulated logic and its port cells                                                                           max 0                   0          tt                           schematic       met
freerun_function           Code against 129 dT / 4 ns with start and stop free-running at 250 MHz, 1.25 ns apart, both phases                                                max 9 LSB               4.692      ss_cold                      extracted core  met
freerun_wrong_codes        Valid codes more than 9 LSB from 129 dT / 4 ns with start and stop free-running                                                                   max 0                   0          tt                           extracted core  met
freerun_codes_a            Valid codes after the last early flag, start edges 0.2 ns after clk (clear falls between start and stop)                                          min 2                   2          tt                           extracted core  met
freerun_codes_b            Valid codes after the last early flag, start edges 1.7 ns after clk                                                                               min 2                   2          tt                           extracted core  met
freerun_earlies_a          Early flags before the codes settle, start edges 0.2 ns after clk                                                                                 max 1                   1          tt                           extracted core  met
freerun_earlies_b          Early flags before the codes settle, start edges 1.7 ns after clk                                                                                 max 1                   0          tt                           extracted core  met
walk_stretch               Stretch factor with start and stop free-running at 250 MHz, their phase to clk walking, 0.3 to 1.25 ns                                            min 123.84, max 134.16  128        ss_cold                      extracted core  met
walk_linearity             Deviation from the best-fit line with start and stop free-running, phase walking, input-referred                                                  max 15 ps               6.053      tt                           extracted core  met
walk_function              Code against 129 dT / 4 ns with start and stop free-running, phase walking                                                                        max 9 LSB               5.33       ss_cold                      extracted core  met
phase_a_error              Crossings of free-running start and stop at two fixed phases (bench/phase_a.sp) against an isolated 1.25 ns conversion, input-referred            max 15 ps               3.167      ss_cold                      extracted core  met
phase_a_codes              Valid codes after the last early flag at each phase of bench/phase_a.sp                                                                           min 2                   3          ss_cold                      extracted core  met
phase_a_earlies            Early flags at each phase of bench/phase_a.sp                                                                                                     max 1                   0          tt                           extracted core  met
phase_b_error              Crossings of free-running start and stop at two fixed phases (bench/phase_b.sp) against an isolated 1.25 ns conversion, input-referred            max 15 ps               3.348      ff_hot                       extracted core  met
phase_b_codes              Valid codes after the last early flag at each phase of bench/phase_b.sp                                                                           min 2                   3          ss_cold                      extracted core  met
phase_b_earlies            Early flags at each phase of bench/phase_b.sp                                                                                                     max 1                   0          tt                           extracted core  met
phase_c_error              Crossings of free-running start and stop at two fixed phases (bench/phase_c.sp) against an isolated 1.25 ns conversion, input-referred            max 15 ps               3.493      ss_cold                      extracted core  met
phase_c_codes              Valid codes after the last early flag at each phase of bench/phase_c.sp                                                                           min 2                   3          ss_cold                      extracted core  met
phase_c_earlies            Early flags at each phase of bench/phase_c.sp                                                                                                     max 1                   1          ff_hot                       extracted core  met
phase_d_error              Crossings of free-running start and stop at two fixed phases (bench/phase_d.sp) against an isolated 1.25 ns conversion, input-referred            max 15 ps               5.609      ss_cold                      extracted core  met
phase_d_codes              Valid codes after the last early flag at each phase of bench/phase_d.sp                                                                           min 2                   3          tt                           extracted core  met
phase_d_earlies            Early flags at each phase of bench/phase_d.sp                                                                                                     max 1                   1          tt                           extracted core  met
phase_e_error              Crossings of free-running start and stop at two fixed phases (bench/phase_e.sp) against an isolated 1.5 ns conversion, input-referred             max 15 ps               7.915      ss_cold                      extracted core  met
phase_e_codes              Valid codes after the last early flag at each phase of bench/phase_e.sp                                                                           min 2                   3          tt                           extracted core  met
phase_e_earlies            Early flags at each phase of bench/phase_e.sp                                                                                                     max 1                   1          tt                           extracted core  met
phase_f_error              Crossings of free-running start and stop at two fixed phases (bench/phase_f.sp) against an isolated 1.5 ns conversion, input-referred             max 15 ps               8.976      ss_cold                      extracted core  met
phase_f_codes              Valid codes after the last early flag at each phase of bench/phase_f.sp                                                                           min 2                   3          tt                           extracted core  met
phase_f_earlies            Early flags at each phase of bench/phase_f.sp                                                                                                     max 1                   1          tt                           extracted core  met
rearm_crossing             Crossing of a start 1 ns after ready, after a 0.1 ns, a 1.5 ns and an over-range conversion, against the line of isolated starts, input-referred  max 15 ps               2.678      ss_cold                      extracted core  met
rearm_lost                 Starts 1 ns after ready that give no valid code or read over                                                                                      max 0                   0          tt                           extracted core  met
order_start_first          Peak of stop_first when start leads stop by 0.1 ns, extracted core                                                                                max 0.1 VDDA            0.005782   ss_cold                      extracted core  met
order_stop_first           Level of stop_first 5 ns after a stop that leads start by 0.1 ns, extracted core                                                                  min 0.9 VDDA            1          tt                           extracted core  met
order_cleared              Level of stop_first after clear has been held for three clocks                                                                                    max 0.1 VDDA            1.004e-05  ff_hot                       extracted core  met
model_stretch              Stretch factor of the Python model, 129 +-4%, best fit of crossing times                                                                          min 123.84, max 134.16  130.4      tt                           model           met
=========================  ================================================================================================================================================  ======================  =========  ===========================  ==============  ==========================

Missed rows stand open in signoff/pending, each with the attempts recorded in doc/failures.rst.
Jitter is an estimate from .noise, because ngspice has no periodic noise analysis.

The comparator auto-zeroes from clear's rise until the start latch fires, and after a long
conversion it needs about 30 ns at ss_cold. clear is therefore held for 8 clocks, or 6 after a
code of 47 or more, and ready rises on the rising clk edge after clear's fall. No wait after
ready remains: rows rearm_crossing and rearm_lost hold starts made 1 ns after ready, after a
0.1 ns, a 1.5 ns and an over-range conversion. At 4 MS/s a 1.5 ns conversion at ss_cold leaves
the next start 26 to 30 ns of auto-zero, a few ns before ready.

Transfer curve
--------------

Crossing time against dT at each corner and its deviation from the best-fit line, from the
convert runs (extracted core). The grey band is the 15 ps linearity limit.

=======  =======  ==============
Corner   Stretch  Intercept (ps)
=======  =======  ==============
tt       129.41   61.9
ss_cold  129.17   140.9
ff_hot   129.30   0.4
=======  =======  ==============

.. image:: datasheet/transfer.png

Code density
------------

DNL of the model over 1000000 conversions with dT uniform over 0.1 to 1.5 ns (seed
1), with the model's noise, offset and clock phase, as ``make dnl`` computes it.

.. image:: datasheet/dnl.png

Wake-up conversion
------------------

The wake run at tt (extracted core): sleep falls, a 1.5 ns interval starts 60 ns later, and
its code is strobed by valid.

.. image:: datasheet/wake.png

Core layout
-----------

Sources, capacitor array, comparator and reset switches drawn as one cell (layout/core.tcl).

.. image:: ../core_layout.png
