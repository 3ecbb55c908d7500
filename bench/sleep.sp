figslope whole circuit asleep: analog supply current from a transient
.include spice/core.spice
.include spice/figslope_analog.spice
.include spice/figslope_logic.spice
.include spice/figslope.spice

* SUPPLIES
* VDDA and VPWR are separate sources, so the current read is the analog supply's alone.
VDDA VDDA 0 {vdd}
VPWR VPWR 0 {vdd_logic}

* PINS
* The sleep pin is high from the start; the clock keeps running, as it must.
Vclk clk_src 0 PULSE(0 {vdd_logic} 0 100p 100p 1.9n 4n)
Rclk clk_src clk 50
Vrst rst_src 0 PWL(0 0 20n 0 20.1n {vdd_logic})
Rrst rst_src rst_n 50
Vsleep sleep_src 0 {vdd_logic}
Rsleep sleep_src sleep 50

* START AND STOP
* In a skew or droop monitor both pins come from clock edges and keep toggling while the macro
* sleeps: 250 MHz, stop 0.5 ns after start, 2 ns pulses with 50 ps edges through 50 ohm.
Vstart start_src 0 PULSE(0 {vdd} 1.3n 50p 50p 1.95n 4n)
Rstart start_src start 50
Vstop stop_src 0 PULSE(0 {vdd} 1.8n 50p 50p 1.95n 4n)
Rstop stop_src stop 50

* MACRO
XDUT start stop clk rst_n sleep code0 code1 code2 code3 code4 code5 code6 code7 valid over early ready
+ VDDA 0 VPWR 0 figslope

.control
save i(VDDA) v(xdut.xanalog.xcore.ramp2)
tran 1n 2u
* The floating ramps charge up by leakage within a few hundred ns, so the current is read over
* the last 500 ns, a whole number of pin periods.
* The pins' edges move charge through the drawn core's coupling capacitance. Over whole periods
* that sums to zero, yet at this step it reads a few tens of nA of either sign, so the magnitude
* is judged.
meas tran m_isleep avg i(VDDA) from=1.5u to=2u
let ivdda_ua = abs(m_isleep)*1e6
echo "ivdda_ua = $&ivdda_ua"
.endc
.end
