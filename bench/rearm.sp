figslope whole circuit: starts made 1 ns after ready, against starts 40 ns after it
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

* CONVERSIONS
* The n-th start follows the n-th rise of ready, so the order holds whatever a corner's
* crossing times are:
*   n  wait after ready  interval  case
*   1  1 ns              1.5 ns    first after wake
*   2  40 ns             0.1 ns    isolated, for the line
*   3  1 ns              1.5 ns    after a 0.1 ns conversion
*   4  1 ns              0.1 ns    after a 1.5 ns conversion
*   5  40 ns             1.5 ns    isolated, for the line
*   6  40 ns             none      over-range
*   7  1 ns              0.1 ns    after the over-range conversion
Aready [ready] [ready_d] ready_in
.model ready_in adc_bridge(in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=1p fall_delay=1p)
Aone one high
.model high d_pullup
Azero zero low
.model low d_pulldown
Abit0 one ready_d zero zero count0 count0_b bit
Abit1 one count0_b zero zero count1 count1_b bit
Abit2 one count1_b zero zero count2 count2_b bit
.model bit d_tff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
Acount [count0 count1 count2] [n0 n1 n2] count_out
.model count_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=1p t_fall=1p)
Bn n 0 V = v(n0) + 2 * v(n1) + 4 * v(n2)

* Ideal lines copy ready without loading it; each start is a 2 ns pulse cut from two delays.
Bready ready_copy 0 V = v(ready)
Tnear ready_copy 0 near 0 Z0=50 TD=1n
Rnear near 0 50
Tnear_end ready_copy 0 near_end 0 Z0=50 TD=3n
Rnear_end near_end 0 50
Tfar ready_copy 0 far 0 Z0=50 TD=40n
Rfar far 0 50
Tfar_end ready_copy 0 far_end 0 Z0=50 TD=42n
Rfar_end far_end 0 50
Bnear near_pulse 0 V = min(max(v(near) / {vdd_logic}, 0), 1) * (1 - min(max(v(near_end) / {vdd_logic}, 0), 1))
Bfar far_pulse 0 V = min(max(v(far) / {vdd_logic}, 0), 1) * (1 - min(max(v(far_end) / {vdd_logic}, 0), 1))
Bafter_near after_near 0 V = (abs(v(n) - 1) < 0.5 || abs(v(n) - 3) < 0.5 || abs(v(n) - 4) < 0.5 || abs(v(n) - 7) < 0.5) ? 1 : 0
Bafter_far after_far 0 V = (abs(v(n) - 2) < 0.5 || abs(v(n) - 5) < 0.5 || abs(v(n) - 6) < 0.5) ? 1 : 0
Bstart start_src 0 V = {vdd} * (v(after_near) * v(near_pulse) + v(after_far) * v(far_pulse))
Rstart start_src start 50

Bstart_copy start_copy 0 V = v(start_src)
Tshort start_copy 0 short 0 Z0=50 TD=0.1n
Rshort short 0 50
Tlong start_copy 0 long 0 Z0=50 TD=1.5n
Rlong long 0 50
Bshort_stop short_stop 0 V = (abs(v(n) - 2) < 0.5 || abs(v(n) - 4) < 0.5 || abs(v(n) - 7) < 0.5) ? 1 : 0
Blong_stop long_stop 0 V = (abs(v(n) - 1) < 0.5 || abs(v(n) - 3) < 0.5 || abs(v(n) - 5) < 0.5) ? 1 : 0
Bstop stop_src 0 V = v(short_stop) * v(short) + v(long_stop) * v(long)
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
save v(start) v(stop) v(ready) v(xdut.crossed) v(valid) v(over)
tran 10p 1.65u 0 25p
let crossed = v(xdut.crossed)
let start = v(start)
let stop = v(stop)
let ready = v(ready)
let valid = v(valid)
let over = v(over)
write rearm.raw start stop ready crossed valid over
.endc
.end
