figslope whole circuit: start and stop as free-running 250 MHz clocks 1.25 ns apart, at two phases
.include spice/core.spice
.include spice/figslope_analog.spice
.include spice/figslope_logic.spice
.include spice/figslope.spice

* SUPPLIES
VDDA VDDA 0 {vdd}
VPWR VPWR 0 {vdd_logic}

* CLOCK AND CONTROL PINS
* 250 MHz with 100 ps edges through 50 ohm, mid-rail at 50 ps + 4k ns. The reset is released at
* 20 ns for phase a and again at 590 ns for phase b, so each phase starts from a cleared logic.
Vclk clk_src 0 PULSE(0 {vdd_logic} 0 100p 100p 1.9n 4n)
Rclk clk_src clk 50
Vrst rst_src 0 PWL(0 0 20n 0 20.1n {vdd_logic} 570n {vdd_logic} 570.1n 0 590n 0 590.1n {vdd_logic})
Rrst rst_src rst_n 50
Vsleep sleep_src 0 0
Rsleep sleep_src sleep 50

* START AND STOP
* 50% duty with 50 ps edges through 50 ohm, stop 1.25 ns after start. Phase a puts the start
* edges 0.2 ns after a clk edge, which clear's fall follows before the stop edge; phase b puts
* them 1.7 ns after it. The pins change phase at 580 ns, while the reset holds clear.
.param e=50p w=1.95n period=4n interval=1.25n
.param phase_a=0.2n phase_b=1.7n
Vstart_a start_a 0 PULSE(0 {vdd} {50p+phase_a-e/2} {e} {e} {w} {period})
Vstop_a stop_a 0 PULSE(0 {vdd} {50p+phase_a+interval-e/2} {e} {e} {w} {period})
Vstart_b start_b 0 PULSE(0 {vdd} {50p+phase_b-e/2} {e} {e} {w} {period})
Vstop_b stop_b 0 PULSE(0 {vdd} {50p+phase_b+interval-e/2} {e} {e} {w} {period})
Bstart start_src 0 V = time < 580n ? v(start_a) : v(start_b)
Bstop stop_src 0 V = time < 580n ? v(stop_a) : v(stop_b)
Rstart start_src start 50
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
save v(start) v(stop) v(rst_n) v(xdut.stop_first) v(xdut.crossed) v(valid) v(early) v(code0)
+ v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
* A step of up to 50 ps moved the crossings by at most 62 ps (0.016 count) against 10 ps at tt,
* with the same codes, in 60% of the time.
tran 10p 1.15u 0 50p

let stop_first = v(xdut.stop_first)
let crossed = v(xdut.crossed)
let start = v(start)
let stop = v(stop)
let rst_n = v(rst_n)
let valid = v(valid)
let early = v(early)
write freerun.raw start stop rst_n stop_first crossed valid early code0 code1 code2 code3 code4 code5 code6 code7
.endc
.end
