figslope logic cosimulation through its port cells

.include ../spice/figslope_logic.spice

* SUPPLIES
Vdda vdda 0 {vdd}
Vpwr vpwr 0 {vdd_logic}

* CLOCK AND PINS
* Clock edges cross mid-rail at 1.05 ns + 4k ns. The sleep pulse is 1 ns wide while ARMED.
Vclk clk_src 0 PULSE(0 {vdd_logic} 1n 100p 100p 1.9n 4n)
Rclk clk_src clk 100
Vrst rst_src 0 PWL(0 0 10.3n 0 10.4n {vdd_logic})
Rrst rst_src rst_n 100
Vsleep sleep_src 0 PWL(0 0 62n 0 62.1n {vdd_logic} 63n {vdd_logic} 63.1n 0)
Rsleep sleep_src sleep 100

* START, STOP AND CROSSING
* Conversion A: 1.5 ns, crossing 13 clocks after start. Conversion B: 0.1 ns, crossing 18
* clocks after start, once the converter has re-armed after A. A start during the wake at
* 85 ns and a lone stop at 384 ns must give no valid.
Vstart start_src 0 PWL(0 0
+ 85n 0 85.1n {vdd} 87n {vdd} 87.1n 0
+ 120.5n 0 120.6n {vdd} 122.5n {vdd} 122.6n 0
+ 231n 0 231.1n {vdd} 233n {vdd} 233.1n 0)
Rstart start_src start 100
Vstop stop_src 0 PWL(0 0
+ 85.5n 0 85.6n {vdd} 87.5n {vdd} 87.6n 0
+ 122n 0 122.1n {vdd} 124n {vdd} 124.1n 0
+ 231.1n 0 231.2n {vdd} 233.1n {vdd} 233.2n 0
+ 384n 0 384.1n {vdd} 386n {vdd} 386.1n 0)
Rstop stop_src stop 100
Vcross cross_src 0 PWL(0 0
+ 95n 0 95.1n {vdd} 97n {vdd} 97.1n 0
+ 172.5n 0 172.6n {vdd} 174.5n {vdd} 174.6n 0
+ 303n 0 303.1n {vdd} 305n {vdd} 305.1n 0)
Rcross cross_src cross 100

* CORE STAND-IN
* Edge latches cleared by clear, and a crossing flag held low until the start latch fires,
* as the analog core gives them.
Xclear_inv clear 0 0 vdda vdda clear_n sky130_fd_sc_hd__inv_1
Xstart_latch start vdda clear_n 0 0 vdda vdda started sky130_fd_sc_hd__dfrtp_1
Xstop_latch stop vdda clear_n 0 0 vdda vdda stopped sky130_fd_sc_hd__dfrtp_1
Xcross_latch cross vdda started 0 0 vdda vdda crossed sky130_fd_sc_hd__dfrtp_1
* Every stop here follows its start or comes alone, so the arbiter's output stays low.
Vstop_first stop_first 0 0

* LOGIC
Xlogic clk rst_n sleep started stopped crossed stop_first clear sleep_held
+ code0 code1 code2 code3 code4 code5 code6 code7 valid over early ready vpwr 0 figslope_logic

* LOADS
Cclear clear 0 10f
Csleep_held sleep_held 0 20f
Ccode0 code0 0 5f
Ccode1 code1 0 5f
Ccode2 code2 0 5f
Ccode3 code3 0 5f
Ccode4 code4 0 5f
Ccode5 code5 0 5f
Ccode6 code6 0 5f
Ccode7 code7 0 5f
Cvalid valid 0 5f
Cover over 0 5f
Cearly early 0 5f
Cready ready 0 5f

.control
save clk sleep sleep_held ready valid over clear started stopped crossed vpwr
+ code0 code1 code2 code3 code4 code5 code6 code7
tran 10p 460n

let half = v(vpwr)[0] / 2

* WAKE
meas tran m_sleep_fall when v(sleep)=$&half fall=1
meas tran m_held_fall when v(sleep_held)=$&half fall=1 td=$&m_sleep_fall
meas tran m_ready_rise when v(ready)=$&half rise=1 td=$&m_sleep_fall
let ready_ns = (m_ready_rise - m_sleep_fall) * 1e9
let sleep_held_ns = (m_held_fall - m_sleep_fall) * 1e9

* CODES
meas tran m_valid_a when v(valid)=$&half rise=1
meas tran m_valid_b when v(valid)=$&half rise=2
let read_a = m_valid_a + 2n
let read_b = m_valid_b + 2n
let code_a = 0
let code_b = 0
let bit_errors = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7
  meas tran m_a$bit find v(code$bit) at=$&read_a
  meas tran m_b$bit find v(code$bit) at=$&read_b
  let got_a = m_a$bit gt half
  let got_b = m_b$bit gt half
  let want_a = floor(13 / weight) - 2 * floor(13 / (2 * weight))
  let want_b = floor(18 / weight) - 2 * floor(18 / (2 * weight))
  let code_a = code_a + weight * got_a
  let code_b = code_b + weight * got_b
  let bit_errors = bit_errors + abs(got_a - want_a) + abs(got_b - want_b)
  let weight = 2 * weight
end
let code_error = abs(code_a - 13)
if abs(code_b - 18) gt code_error
  let code_error = abs(code_b - 18)
end

* VALID PULSES AND THE LONE STOP
let valid_high = v(valid) gt half
let samples = length(valid_high)
let last = samples - 1
let before = samples - 2
let valid_later = valid_high[1,last]
let valid_earlier = valid_high[0,before]
let valid_rising = valid_later gt valid_earlier
let valid_pulses = mean(valid_rising) * length(valid_rising)
meas tran m_lone_reset when v(ready)=$&half fall=1 td=384n
meas tran m_lone_rearm when v(ready)=$&half rise=1 td=384n
let lone_stop_rearm_ns = (m_lone_rearm - 384n) * 1e9

echo "code_a = $&code_a"
echo "code_b = $&code_b"
echo "code_error = $&code_error"
echo "bit_errors = $&bit_errors"
echo "ready_ns = $&ready_ns"
echo "sleep_held_ns = $&sleep_held_ns"
echo "valid_pulses = $&valid_pulses"
echo "lone_stop_rearm_ns = $&lone_stop_rearm_ns"
.endc
.end
