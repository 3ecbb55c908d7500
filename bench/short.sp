figslope whole circuit: the three shortest intervals of convert, back to back at 4 MS/s
.include spice/core.spice
.include spice/figslope_analog.spice
.include spice/figslope_logic.spice
.include spice/figslope.spice

* SUPPLIES
VDDA VDDA 0 {vdd}
VPWR VPWR 0 {vdd_logic}

* CLOCK AND CONTROL PINS
* 250 MHz with 100 ps edges through 50 ohm; starts sit 1.3 ns after a rising clock edge.
Vclk clk_src 0 PULSE(0 {vdd_logic} 0 100p 100p 1.9n 4n)
Rclk clk_src clk 50
Vrst rst_src 0 PWL(0 0 20n 0 20.1n {vdd_logic})
Rrst rst_src rst_n 50
Vsleep sleep_src 0 0
Rsleep sleep_src sleep 50

* START AND STOP
* Frames of 250 ns from 201.3 ns; 2 ns pulses with 50 ps edges through 50 ohm. Each of the
* intervals must give a code.
.param f=250n t0=201.3n w=2n e=50p
Vstart start_src 0 PWL(0 0
+ {t0+0*f} 0 {t0+0*f+e} {vdd} {t0+0*f+w} {vdd} {t0+0*f+w+e} 0
+ {t0+1*f} 0 {t0+1*f+e} {vdd} {t0+1*f+w} {vdd} {t0+1*f+w+e} 0
+ {t0+2*f} 0 {t0+2*f+e} {vdd} {t0+2*f+w} {vdd} {t0+2*f+w+e} 0)
Rstart start_src start 50
.param d0=0.1n d1=0.12n d2=0.15n
Vstop stop_src 0 PWL(0 0
+ {t0+0*f+d0} 0 {t0+0*f+d0+e} {vdd} {t0+0*f+d0+w} {vdd} {t0+0*f+d0+w+e} 0
+ {t0+1*f+d1} 0 {t0+1*f+d1+e} {vdd} {t0+1*f+d1+w} {vdd} {t0+1*f+d1+w+e} 0
+ {t0+2*f+d2} 0 {t0+2*f+d2+e} {vdd} {t0+2*f+d2+w} {vdd} {t0+2*f+d2+w+e} 0)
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

.control
save v(start) v(stop) v(xdut.crossed) v(valid) v(over)
tran 10p 960n

let crossed = v(xdut.crossed)
let start = v(start)
let stop = v(stop)
let valid = v(valid)
let over = v(over)
write short.raw start stop crossed valid over
.endc
.end
