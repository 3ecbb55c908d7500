model block deck: ramps and comparator of the core, one interval a frame
.include spice/bias.spice

* SUPPLIES
VDDA VDDA 0 {vdd}

* FRAMES
* Five short frames end 7 ns after start, long enough to read ramp1's held level, and their
* intervals span the input range's short end. Frames S and L run to the crossing, and frame F
* runs with an extra ideal current into ramp2, for the comparator's delay against slope.
.param e=50p w=2n
.param s1=70n d1=0.1n s2=100n d2=0.2n s3=130n d3=0.35n s4=160n d4=0.6n s5=190n d5=0.9n
.param s6=230n d6=0.15n s7=333n d7=0.15n s8=416n d8=1.3n
.param i_extra=2.5u

* CONTROL
* The bias wakes at 0 and settles for 70 ns before the first start. clear falls 8 ns before
* each start and is high for 15 to 25 ns between frames.
Vsleep sleep_held 0 0
Vclear clear 0 PWL(0 {vdd_logic}
+ {s1-8n} {vdd_logic} {s1-8n+0.1n} 0 {s1+7n} 0 {s1+7n+0.1n} {vdd_logic}
+ {s2-8n} {vdd_logic} {s2-8n+0.1n} 0 {s2+7n} 0 {s2+7n+0.1n} {vdd_logic}
+ {s3-8n} {vdd_logic} {s3-8n+0.1n} 0 {s3+7n} 0 {s3+7n+0.1n} {vdd_logic}
+ {s4-8n} {vdd_logic} {s4-8n+0.1n} 0 {s4+7n} 0 {s4+7n+0.1n} {vdd_logic}
+ {s5-8n} {vdd_logic} {s5-8n+0.1n} 0 {s5+7n} 0 {s5+7n+0.1n} {vdd_logic}
+ {s6-8n} {vdd_logic} {s6-8n+0.1n} 0 {s6+70n} 0 {s6+70n+0.1n} {vdd_logic}
+ {s7-8n} {vdd_logic} {s7-8n+0.1n} 0 {s7+50n} 0 {s7+50n+0.1n} {vdd_logic}
+ {s8-8n} {vdd_logic} {s8-8n+0.1n} 0 {s8+230n} 0 {s8+230n+0.1n} {vdd_logic})

* START AND STOP
* 2 ns pulses with 50 ps edges through 50 ohm, as in the whole-circuit benches.
Vstart start_src 0 PWL(0 0
+ {s1} 0 {s1+e} {vdd} {s1+w} {vdd} {s1+w+e} 0
+ {s2} 0 {s2+e} {vdd} {s2+w} {vdd} {s2+w+e} 0
+ {s3} 0 {s3+e} {vdd} {s3+w} {vdd} {s3+w+e} 0
+ {s4} 0 {s4+e} {vdd} {s4+w} {vdd} {s4+w+e} 0
+ {s5} 0 {s5+e} {vdd} {s5+w} {vdd} {s5+w+e} 0
+ {s6} 0 {s6+e} {vdd} {s6+w} {vdd} {s6+w+e} 0
+ {s7} 0 {s7+e} {vdd} {s7+w} {vdd} {s7+w+e} 0
+ {s8} 0 {s8+e} {vdd} {s8+w} {vdd} {s8+w+e} 0)
Rstart start_src start 50
Vstop stop_src 0 PWL(0 0
+ {s1+d1} 0 {s1+d1+e} {vdd} {s1+d1+w} {vdd} {s1+d1+w+e} 0
+ {s2+d2} 0 {s2+d2+e} {vdd} {s2+d2+w} {vdd} {s2+d2+w+e} 0
+ {s3+d3} 0 {s3+d3+e} {vdd} {s3+d3+w} {vdd} {s3+d3+w+e} 0
+ {s4+d4} 0 {s4+d4+e} {vdd} {s4+d4+w} {vdd} {s4+d4+w+e} 0
+ {s5+d5} 0 {s5+d5+e} {vdd} {s5+d5+w} {vdd} {s5+d5+w+e} 0
+ {s6+d6} 0 {s6+d6+e} {vdd} {s6+d6+w} {vdd} {s6+d6+w+e} 0
+ {s7+d7} 0 {s7+d7+e} {vdd} {s7+d7+w} {vdd} {s7+d7+w+e} 0
+ {s8+d8} 0 {s8+d8+e} {vdd} {s8+d8+w} {vdd} {s8+d8+w+e} 0)
Rstop stop_src stop 50

* CORE AND BIAS
XDUT start stop clear sleep_held source_gate ibias started stopped crossed stop_first VDDA 0 core
Xbias sleep_held source_gate ibias VDDA 0 bias
Cstarted started 0 2f
Cstopped stopped 0 2f
Ccrossed crossed 0 2f

* EXTRA RAMP2 CURRENT
* Frame F only, from 1 ns after its stop until clear rises.
Iextra 0 xdut.ramp2 PWL(0 0 {s7+d7+1n} 0 {s7+d7+1.01n} {i_extra} {s7+50n} {i_extra} {s7+50.01n} 0)

* MIM UNIT
* The array's unit at this corner, for C1 and C2 from the netlist's unit count and wiring.
Vunit unit 0 dc 0 ac 1
Xunit unit 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66

.control
ac lin 1 1meg 1meg
let c_unit = abs(imag(i(vunit)))/(2*pi*1e6)
echo "c_unit $&c_unit" > model_ramps.txt

save v(start) v(stop) v(clear) v(crossed) v(xdut.ramp1) v(xdut.ramp2)
tran 10p 650n
let ramp1 = v(xdut.ramp1)
let ramp2 = v(xdut.ramp2)
write model_ramps.raw start stop clear crossed ramp1 ramp2
.endc
.end
