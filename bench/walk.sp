figslope whole circuit: free-running start and stop whose phase to clk walks, at 0.3, 0.7 and 1.25 ns
.include spice/core.spice
.include spice/figslope_analog.spice
.include spice/figslope_logic.spice
.include spice/figslope.spice

* SUPPLIES
VDDA VDDA 0 {vdd}
VPWR VPWR 0 {vdd_logic}

* CLOCK AND CONTROL PINS
Vclk clk_src 0 PULSE(0 {vdd_logic} 0 100p 100p 1.9n 4n)
Rclk clk_src clk 50
Vrst rst_src 0 PWL(0 0 20n 0 20.1n {vdd_logic})
Rrst rst_src rst_n 50
Vsleep sleep_src 0 0
Rsleep sleep_src sleep 50

* START AND STOP
* Both run from 150 ns with a period 8 ps longer than clk's, so their phase to clk, and to
* clear's fall, walks by 4.9 ns over the run, and every conversion sees another phase. stop
* follows start by 0.3 ns, then 0.7 ns from period 112 and 1.25 ns from period 287. Each change
* comes 3.6 ns after a start edge, where the stop pulses of both intervals are low.
.param e=50p w=1.9n period=4.008n first=150.3n
.param change1={first + 112 * period + 3.6n} change2={first + 287 * period + 3.6n}
Vstart start_src 0 PULSE(0 {vdd} {first} {e} {e} {w} {period})
Rstart start_src start 50
Vstop_a stop_a 0 PULSE(0 {vdd} {first + 0.3n} {e} {e} {w} {period})
Vstop_b stop_b 0 PULSE(0 {vdd} {first + 0.7n} {e} {e} {w} {period})
Vstop_c stop_c 0 PULSE(0 {vdd} {first + 1.25n} {e} {e} {w} {period})
Bstop stop_src 0 V = time < {change1} ? v(stop_a) : (time < {change2} ? v(stop_b) : v(stop_c))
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
save v(start) v(stop) v(xdut.started) v(xdut.crossed) v(valid) v(early) v(code0) v(code1)
+ v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
tran 10p 2.6u 0 25p
let started = v(xdut.started)
let crossed = v(xdut.crossed)
let start = v(start)
let stop = v(stop)
let valid = v(valid)
let early = v(early)
write walk.raw start stop started crossed valid early code0 code1 code2 code3 code4 code5 code6 code7
.endc
.end
