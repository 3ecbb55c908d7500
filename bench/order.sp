core order arbiter: start 0.1 ns before stop, then stop 0.1 ns before start
.include spice/bias.spice

* SUPPLIES
VDDA VDDA 0 {vdd}
VPWR VPWR 0 {vdd_logic}

* CONTROL
* clear falls at 30 ns, is held again from 70 to 82 ns (three clocks) and falls at 82 ns.
Vclear clear_src 0 PWL(0 {vdd_logic} 30n {vdd_logic} 30.1n 0 70n 0 70.1n {vdd_logic}
+ 82n {vdd_logic} 82.1n 0)
Xclear clear_src 0 0 VPWR VPWR clear sky130_fd_sc_hd__buf_2
Vsleep sleep_src 0 0
Xsleep sleep_src 0 0 0 VPWR VPWR sleep_held sky130_fd_sc_hd__or2_2

* START AND STOP
* Start leads at 40 ns and stop leads at 90 ns, by 0.1 ns each time; 2 ns pulses with 50 ps edges.
.param e=50p
Vstart start_src 0 PWL(0 0 40n 0 {40n+e} {vdd} 42n {vdd} {42n+e} 0
+ 90.1n 0 {90.1n+e} {vdd} 92.1n {vdd} {92.1n+e} 0)
Rstart start_src start 50
Vstop stop_src 0 PWL(0 0 40.1n 0 {40.1n+e} {vdd} 42.1n {vdd} {42.1n+e} 0
+ 90n 0 {90n+e} {vdd} 92n {vdd} {92n+e} 0)
Rstop stop_src stop 50

* CORE AND BIAS
XDUT start stop clear sleep_held source_gate ibias started stopped crossed stop_first VDDA 0 core
Xbias sleep_held source_gate ibias VDDA 0 bias
Xstarted started 0 0 VPWR VPWR started_logic sky130_fd_sc_hd__buf_1
Xstopped stopped 0 0 VPWR VPWR stopped_logic sky130_fd_sc_hd__buf_1
Xcrossed crossed 0 0 VPWR VPWR crossed_logic sky130_fd_sc_hd__buf_1
Xstop_first stop_first 0 0 VPWR VPWR stop_first_logic sky130_fd_sc_hd__buf_1

.control
save v(stop_first) v(started) v(stopped) v(clear) v(VDDA)
tran 10p 110n 0 50p
meas tran m_vdda find v(VDDA) at=1n

* LEVELS
* stop_first's peak from the start edge on, so a glitch in the race counts, and its level 5 ns
* after each second edge, checked against both latches having fired, so a missing edge cannot
* pass as an order.
meas tran m_order_a max v(stop_first) from=39.5n to=45.1n
meas tran m_started_a find v(started) at=45.1n
meas tran m_stopped_a find v(stopped) at=45.1n
meas tran m_order_b find v(stop_first) at=95.1n
meas tran m_started_b find v(started) at=95.1n
meas tran m_stopped_b find v(stopped) at=95.1n
meas tran m_order_idle find v(stop_first) at=85n

let both_a = (m_started_a gt 0.5*m_vdda) and (m_stopped_a gt 0.5*m_vdda)
let both_b = (m_started_b gt 0.5*m_vdda) and (m_stopped_b gt 0.5*m_vdda)
if both_a and both_b
  let start_led_level = abs(m_order_a) / m_vdda
  let stop_led_level = m_order_b / m_vdda
  let cleared_level = abs(m_order_idle) / m_vdda
  echo "stop_first_start_led = $&start_led_level"
  echo "stop_first_stop_led = $&stop_led_level"
  echo "stop_first_cleared = $&cleared_level"
else
  echo "order: a latch did not fire"
endif

* ARBITER DELAY
* stop_first's rise after the stop edge at the pin, at 90 ns
meas tran m_flag_rise when v(stop_first)='0.5*m_vdda' rise=1 from=89n
let flag_delay_ps = (m_flag_rise - 90.025e-9) * 1e12
echo "stop_first_delay_ps = $&flag_delay_ps"
.endc
.end
