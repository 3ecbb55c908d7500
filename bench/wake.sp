figslope whole circuit: 1.5 ns started 60 ns after power-down release, then settled after 3 us
.include spice/core.spice
.include spice/figslope_analog.spice
.include spice/figslope_logic.spice
.include spice/figslope.spice

* SUPPLIES
VDDA VDDA 0 {vdd}
VPWR VPWR 0 {vdd_logic}

* CLOCK AND CONTROL PINS
* The sleep pin falls at 500.7 ns, 0.7 ns after a rising clock edge. The first start comes 60 ns
* later and the second 810 clocks after it, at the same clock phase, once the converter has
* waited 3 us in ARMED.
Vclk clk_src 0 PULSE(0 {vdd_logic} 0 100p 100p 1.9n 4n)
Rclk clk_src clk 50
Vrst rst_src 0 PWL(0 0 20n 0 20.1n {vdd_logic})
Rrst rst_src rst_n 50
.param trel=500.7n ta={trel+60n} tb={ta+3240n} dt=1.5n w=2n e=50p
Vsleep sleep_src 0 PWL(0 {vdd_logic} {trel} {vdd_logic} {trel+e} 0)
Rsleep sleep_src sleep 50
Vstart start_src 0 PWL(0 0 {ta} 0 {ta+e} {vdd} {ta+w} {vdd} {ta+w+e} 0 {tb} 0 {tb+e} {vdd} {tb+w} {vdd} {tb+w+e} 0)
Rstart start_src start 50
Vstop stop_src 0 PWL(0 0 {ta+dt} 0 {ta+dt+e} {vdd} {ta+dt+w} {vdd} {ta+dt+w+e} 0
+ {tb+dt} 0 {tb+dt+e} {vdd} {tb+dt+w} {vdd} {tb+dt+w+e} 0)
Rstop stop_src stop 50

* MACRO
XDUT start stop clk rst_n sleep code0 code1 code2 code3 code4 code5 code6 code7 valid over early ready
+ VDDA 0 VPWR 0 figslope

* OUTPUT LOADS
Cl0 code0 0 5f
Cl1 code1 0 5f
Cl2 code2 0 5f
Cl3 code3 0 5f
Cl4 code4 0 5f
Cl5 code5 0 5f
Cl6 code6 0 5f
Cl7 code7 0 5f
Clv valid 0 5f
Clo over 0 5f
Cle early 0 5f
Clr ready 0 5f

* SIMULATION
* The largest step is 50 ps. Against 10 ps it moved the crossings by 0.14 ns at most and
* code_shift_lsb by 0.012 at the three corners. The convert deck keeps 10 ps, as 50 ps moved its
* crossings at ss_cold by up to 0.54 ns.
.control
save v(start) v(stop) v(sleep) v(xdut.crossed) v(valid) v(code0) v(code1) v(code2) v(code3)
+ v(code4) v(code5) v(code6) v(code7) v(xdut.xanalog.xcore.ramp1) v(xdut.xanalog.xcore.ramp2)
tran 50p 4.1u
let crossed = v(xdut.crossed)
let ramp1 = v(xdut.xanalog.xcore.ramp1)
let ramp2 = v(xdut.xanalog.xcore.ramp2)
write wake.raw v(start) v(stop) v(sleep) crossed v(valid) v(code0) v(code1) v(code2) v(code3)
+ v(code4) v(code5) v(code6) v(code7) ramp1 ramp2
.endc
.end
