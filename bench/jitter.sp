jitter estimate from .noise of the sources and the comparator
.include bench/core_schematic.spice

vdd vdda 0 {vdd}

* RAMP1 WINDOW, REAL BIAS
* The core converts with I1 into ramp1, which a noiseless source holds at a mid-ramp level
* through a zero-volt sense source. The latches have no single DC state of their own, so 1 kohm
* ties (stronger than the keepers) set the start latch and clear the stop latch.
vstart_one start_one 0 {vdd}
xbias_one 0 gate_one ibias_one vdda 0 bias
xcore_one start_one 0 0 0 gate_one ibias_one started_one stopped_one crossed_one stop_first_one vdda 0 core_schematic
vhold_one hold_one 0 dc 0.2 ac 1
vsense_one xcore_one.ramp1 hold_one 0
vrest_one xcore_one.ramp2 0 0.2
hcurrent_one current_one 0 vsense_one 1
rone_start xcore_one.xsources.xstart_latch.master vdda 1k noisy=0
rone_stop xcore_one.xsources.xstop_latch.slave_b vdda 1k noisy=0
rone_2a xcore_one.xcomparator.g2a xcore_one.xcomparator.d2a 1g noisy=0
rone_2b xcore_one.xcomparator.g2b xcore_one.xcomparator.out2 1g noisy=0
rone_3 xcore_one.xcomparator.g3 xcore_one.xcomparator.o3 1g noisy=0

* RAMP2 WINDOW, REAL BIAS
* Both latches set, so I2 flows into ramp2 and I1 into its dump path.
xbias_two 0 gate_two ibias_two vdda 0 bias
xcore_two 0 0 0 0 gate_two ibias_two started_two stopped_two crossed_two stop_first_two vdda 0 core_schematic
vhold_two hold_two 0 dc 0.2 ac 1
vsense_two xcore_two.ramp2 hold_two 0
vrest_two xcore_two.ramp1 0 0.2
hcurrent_two current_two 0 vsense_two 1
rtwo_start xcore_two.xsources.xstart_latch.slave_b 0 1k noisy=0
rtwo_stop xcore_two.xsources.xstop_latch.slave_b 0 1k noisy=0
rtwo_2a xcore_two.xcomparator.g2a xcore_two.xcomparator.d2a 1g noisy=0
rtwo_2b xcore_two.xcomparator.g2b xcore_two.xcomparator.out2 1g noisy=0
rtwo_3 xcore_two.xcomparator.g3 xcore_two.xcomparator.o3 1g noisy=0

* RAMP1 WINDOW, IDEAL GATE
* A measuring copy, not part of the estimate's circuit: source_gate is driven from an ideal
* source at the real bias level, which separates the sources' own noise from the bias noise and
* gives the complex transfer from source_gate to I1.
vstart_three start_three 0 {vdd}
vgate_three gate_three 0 dc 0.5 ac 1
iload_three ibias_three 0 10u
xcore_three start_three 0 0 0 gate_three ibias_three started_three stopped_three crossed_three stop_first_three vdda 0 core_schematic
vhold_three hold_three 0 0.2
vsense_three xcore_three.ramp1 hold_three 0
vrest_three xcore_three.ramp2 0 0.2
hcurrent_three current_three 0 vsense_three 1
rthree_start xcore_three.xsources.xstart_latch.master vdda 1k noisy=0
rthree_stop xcore_three.xsources.xstop_latch.slave_b vdda 1k noisy=0
rthree_2a xcore_three.xcomparator.g2a xcore_three.xcomparator.d2a 1g noisy=0
rthree_2b xcore_three.xcomparator.g2b xcore_three.xcomparator.out2 1g noisy=0
rthree_3 xcore_three.xcomparator.g3 xcore_three.xcomparator.o3 1g noisy=0

* RAMP2 WINDOW, IDEAL GATE
vgate_four gate_four 0 dc 0.5 ac 1
iload_four ibias_four 0 10u
xcore_four 0 0 0 0 gate_four ibias_four started_four stopped_four crossed_four stop_first_four vdda 0 core_schematic
vhold_four hold_four 0 0.2
vsense_four xcore_four.ramp2 hold_four 0
vrest_four xcore_four.ramp1 0 0.2
hcurrent_four current_four 0 vsense_four 1
rfour_start xcore_four.xsources.xstart_latch.slave_b 0 1k noisy=0
rfour_stop xcore_four.xsources.xstop_latch.slave_b 0 1k noisy=0
rfour_2a xcore_four.xcomparator.g2a xcore_four.xcomparator.d2a 1g noisy=0
rfour_2b xcore_four.xcomparator.g2b xcore_four.xcomparator.out2 1g noisy=0
rfour_3 xcore_four.xcomparator.g3 xcore_four.xcomparator.o3 1g noisy=0

* COMPARATOR
* Held where two 0.2 V ramps cross, as in the comparator bench.
vnoise_ramp1 noise_ramp1 0 0.2
vnoise_ramp2 noise_ramp2 0 dc 0.2 ac 1
inoise_ibias noise_ibias 0 10u
xnoise noise_ramp1 noise_ramp2 0 0 noise_ibias noise_crossed vdda 0 comparator
rnoise_2a xnoise.g2a xnoise.d2a 1g noisy=0
rnoise_2b xnoise.g2b xnoise.out2 1g noisy=0
rnoise_3 xnoise.g3 xnoise.o3 1g noisy=0

* TEMPERATURE
btemp temperature 0 v=temper
rtemp temperature 0 1k noisy=0

.control
set wr_singlescale
set wr_vecnames
echo "jitter: estimate from .noise of the sources and the comparator"

* OPERATING POINT
* The ideal gates take the real bias level of their own window.
op
let gate_one_v = v(gate_one)
let gate_two_v = v(gate_two)
alter vgate_three dc = $&gate_one_v
alter vgate_four dc = $&gate_two_v
op
let gate_one_v = v(gate_one)
let gate_two_v = v(gate_two)
let i1 = i(vsense_one)
let i2 = i(vsense_two)
let i1_ideal = i(vsense_three)
let i2_ideal = i(vsense_four)
let celsius = v(temperature)
let steer_one = v(xcore_one.xsources.gate_ramp1)
let steer_two = v(xcore_two.xsources.gate_ramp2)
let supply = v(vdda)
echo "I1 $&i1 A, I2 $&i2 A with the real bias, $&i1_ideal A and $&i2_ideal A on the ideal gate"
echo "source_gate $&gate_one_v V and $&gate_two_v V, steering gates $&steer_one V and $&steer_two V"
echo "temperature $&celsius" > jitter_values.txt
echo "supply $&supply" >> jitter_values.txt
echo "steer_one $&steer_one" >> jitter_values.txt
echo "steer_two $&steer_two" >> jitter_values.txt
echo "i1 $&i1" >> jitter_values.txt
echo "i2 $&i2" >> jitter_values.txt

* CAPACITANCES AND GAINS AT 1 MHZ
* The ramp holds see the whole ramp node (array unit, straps, switch and source drains,
* comparator input). The auto-zero gains are from the ramp2 input to each storage node.
ac lin 1 1e6 1e6
let c1 = abs(imag(i(vsense_one)))/(2*pi*1e6)
let c2 = abs(imag(i(vsense_two)))/(2*pi*1e6)
let gain_store = abs(v(xnoise.g2b) - v(xnoise.g2a))
let gain_couple = abs(v(xnoise.g3))
* each storage capacitor is two halves
let c_store1 = @c.xnoise.xcstore1a.c1[capacitance] + @c.xnoise.xcstore1b.c1[capacitance]
let c_store2 = @c.xnoise.xcstore2a.c1[capacitance] + @c.xnoise.xcstore2b.c1[capacitance]
let c_couple = @c.xnoise.xcc3.c1[capacitance]
echo "C1 $&c1 F, C2 $&c2 F, storage $&c_store1 F and $&c_store2 F, coupling $&c_couple F"
echo "c1 $&c1" >> jitter_values.txt
echo "c2 $&c2" >> jitter_values.txt
echo "c_store1 $&c_store1" >> jitter_values.txt
echo "c_store2 $&c_store2" >> jitter_values.txt
echo "gain_store $&gain_store" >> jitter_values.txt
echo "c_couple $&c_couple" >> jitter_values.txt
echo "gain_couple $&gain_couple" >> jitter_values.txt

* TRANSFER FROM SOURCE_GATE
ac dec 20 1e3 1e11
let g1_re = real(i(vsense_three))
let g1_im = imag(i(vsense_three))
let g2_re = real(i(vsense_four))
let g2_im = imag(i(vsense_four))
set plot_gain = $curplot

* CURRENT NOISE
* Each output is a sense current through a 1 ohm CCVS, so its spectrum is in A/rtHz. The sweep
* runs to 100 GHz, which leaves under 0.1% of the 1.5 ns window's white-noise integral beyond it.
noise v(current_one) vhold_one dec 20 1e3 1e11
setplot previous
set plot_ramp1 = $curplot
noise v(gate_one) vhold_one dec 20 1e3 1e11
setplot previous
set plot_gate = $curplot
noise v(current_three) vgate_three dec 20 1e3 1e11
setplot previous
set plot_ramp1_device = $curplot
noise v(current_two) vhold_two dec 20 1e3 1e11
setplot previous
set plot_ramp2 = $curplot
noise v(current_four) vgate_four dec 20 1e3 1e11
setplot previous
set plot_ramp2_device = $curplot

* COMPARATOR NOISE
* out2 from 1 MHz (auto-zero removes what is slower than a frame) to 10 GHz, over the
* low-frequency gain from ramp2.
noise v(xnoise.out2) vnoise_ramp2 dec 20 1e6 1e10
setplot previous
let comparator_gain = onoise_spectrum[0]/inoise_spectrum[0]
set comparator_gain_value = $&comparator_gain
setplot next
let comparator_v = onoise_total/$comparator_gain_value
echo "comparator_v $&comparator_v" >> jitter_values.txt

* SPECTRA
setplot $plot_ramp1
let s_ramp1 = onoise_spectrum
let s_gate = {$plot_gate}.onoise_spectrum
let s_ramp1_device = {$plot_ramp1_device}.onoise_spectrum
let s_ramp2 = {$plot_ramp2}.onoise_spectrum
let s_ramp2_device = {$plot_ramp2_device}.onoise_spectrum
let g1_re = {$plot_gain}.g1_re
let g1_im = {$plot_gain}.g1_im
let g2_re = {$plot_gain}.g2_re
let g2_im = {$plot_gain}.g2_im
wrdata jitter_spectra.txt s_ramp1 s_gate s_ramp1_device s_ramp2 s_ramp2_device g1_re g1_im g2_re g2_im
.endc
.end
