* Body of the phase decks: each deck sets the interval, and phase_a and phase_b, start's delay
* after clk's source edge at each of its two phases, and includes this file.
.include spice/core.spice
.include spice/figslope_analog.spice
.include spice/figslope_logic.spice
.include spice/figslope.spice

* SUPPLIES
VDDA VDDA 0 {vdd}
VPWR VPWR 0 {vdd_logic}

* CLOCK AND CONTROL PINS
* 250 MHz, source edges at 4k ns with 100 ps edges through 50 ohm. The reset is released at 20 ns
* for the isolated conversion, and again at 360 ns and 1280 ns, so each phase starts from a
* cleared logic.
Vclk clk_src 0 PULSE(0 {vdd_logic} 0 100p 100p 1.9n 4n)
Rclk clk_src clk 50
Vrst rst_src 0 PWL(0 0 20n 0 20.1n {vdd_logic} 340n {vdd_logic} 340.1n 0 360n 0 360.1n {vdd_logic}
+ 1260n {vdd_logic} 1260.1n 0 1280n 0 1280.1n {vdd_logic})
Rrst rst_src rst_n 50
Vsleep sleep_src 0 0
Rsleep sleep_src sleep 50

* START AND STOP
* One isolated conversion at 100 ns, long after ready, gives the reference. Then start and stop
* run free at clk's period, 1.9 ns high with 50 ps edges through 50 ohm, stop one interval after
* start: at phase a from 352 ns and at phase b from 1272 ns. Each change comes while the reset
* holds clear.
.param e=50p w=1.9n period=4n
Vstart_i start_i 0 PULSE(0 {vdd} 100n {e} {e} {w} 1u)
Vstop_i stop_i 0 PULSE(0 {vdd} {100n + interval} {e} {e} {w} 1u)
Vstart_a start_a 0 PULSE(0 {vdd} {352n + phase_a} {e} {e} {w} {period})
Vstop_a stop_a 0 PULSE(0 {vdd} {352n + phase_a + interval} {e} {e} {w} {period})
Vstart_b start_b 0 PULSE(0 {vdd} {1272n + phase_b} {e} {e} {w} {period})
Vstop_b stop_b 0 PULSE(0 {vdd} {1272n + phase_b + interval} {e} {e} {w} {period})
Bstart start_src 0 V = time < 350n ? v(start_i) : (time < 1270n ? v(start_a) : v(start_b))
Bstop stop_src 0 V = time < 350n ? v(stop_i) : (time < 1270n ? v(stop_a) : v(stop_b))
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
save v(start) v(stop) v(rst_n) v(xdut.started) v(xdut.crossed) v(valid) v(early) v(code0)
+ v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
tran 10p 2.2u 0 50p
let started = v(xdut.started)
let crossed = v(xdut.crossed)
let start = v(start)
let stop = v(stop)
let rst_n = v(rst_n)
let valid = v(valid)
let early = v(early)
write phase.raw start stop rst_n started crossed valid early code0 code1 code2 code3 code4 code5 code6 code7
.endc
