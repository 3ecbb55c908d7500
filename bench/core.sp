core ramp slopes: I1 into C1 from start to stop, then I2 into C2
.include spice/bias.spice

* SUPPLIES
VDDA VDDA 0 {vdd}
VPWR VPWR 0 {vdd_logic}

* CONTROL
* Awake from the start; clear falls at 30 ns, a 1.5 ns interval starts at 40 ns.
Vclear clear_src 0 PWL(0 {vdd_logic} 30n {vdd_logic} 30.1n 0)
Xclear clear_src 0 0 VPWR VPWR clear sky130_fd_sc_hd__buf_2
Vsleep sleep_src 0 0
Xsleep sleep_src 0 0 0 VPWR VPWR sleep_held sky130_fd_sc_hd__or2_2
Vstart start_src 0 PWL(0 0 40n 0 40.05n {vdd})
Rstart start_src start 50
Vstop stop_src 0 PWL(0 0 41.5n 0 41.55n {vdd})
Rstop stop_src stop 50

* CORE AND BIAS
XDUT start stop clear sleep_held source_gate ibias started stopped crossed stop_first VDDA 0 core
Xbias sleep_held source_gate ibias VDDA 0 bias
Xstarted started 0 0 VPWR VPWR started_logic sky130_fd_sc_hd__buf_1
Xstopped stopped 0 0 VPWR VPWR stopped_logic sky130_fd_sc_hd__buf_1
Xcrossed crossed 0 0 VPWR VPWR crossed_logic sky130_fd_sc_hd__buf_1

.control
save v(xdut.ramp1) v(xdut.ramp2) v(crossed) v(VDDA)
tran 10p 280n
* ramp1 between 30% and 70% of its held level, clear of the switching edges at every corner
meas tran r1_hold find v(xdut.ramp1) at=47n
meas tran t30 when v(xdut.ramp1)='0.3*r1_hold' rise=1
meas tran t70 when v(xdut.ramp1)='0.7*r1_hold' rise=1
let slope1 = 0.4 * r1_hold / (t70 - t30)
* ramp2 from 60 to 200 ns, before the ramps meet at every corner. The held ramp1 still climbs over
* that span (the comparator's pair couples ramp2's rise into it), so the gain takes the rate at
* which ramp2 closes on ramp1.
meas tran r1_a find v(xdut.ramp1) at=60n
meas tran r1_b find v(xdut.ramp1) at=200n
meas tran r2_a find v(xdut.ramp2) at=60n
meas tran r2_b find v(xdut.ramp2) at=200n
let slope2 = (r2_b - r2_a) / 140e-9
let closing = slope2 - (r1_b - r1_a) / 140e-9
let ramp1_mv_ns = slope1 * 1e-6
let ramp2_mv_ns = slope2 * 1e-6
let r1_drift_pct = 100 * (slope2 - closing) / slope2
let ramp_gain = 1 + slope1 / closing
* I1's window on ramp1 short of the 1.5 ns interval, as the intercept sees it
let window_loss_ps = (1.5e-9 - r1_hold / slope1) * 1e12
* THE RAMPS' MEETING AND THE COMPARATOR
* Times from the start pin's mid-edge; meet_late_ns holds every term, gain and offsets alike.
meas tran r1_meet when v(xdut.ramp2)=v(xdut.ramp1) rise=1 from=45n
meas tran vdda_level find v(VDDA) at=10n
meas tran t_crossed when v(crossed)='0.5*vdda_level' rise=1 from=45n
let meet_late_ns = (r1_meet - 40.025e-9 - 129 * 1.5e-9) * 1e9
let comparator_delay_ns = (t_crossed - r1_meet) * 1e9
print ramp1_mv_ns ramp2_mv_ns r1_drift_pct ramp_gain window_loss_ps meet_late_ns comparator_delay_ns
.endc
.end
