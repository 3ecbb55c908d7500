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
save v(xdut.ramp1) v(xdut.ramp2)
tran 10p 100n
* ramp1 between 30% and 70% of its held level, clear of the switching edges at every corner;
* ramp2 well after stop
meas tran r1_hold find v(xdut.ramp1) at=47n
meas tran t30 when v(xdut.ramp1)='0.3*r1_hold' rise=1
meas tran t70 when v(xdut.ramp1)='0.7*r1_hold' rise=1
meas tran r2_early find v(xdut.ramp2) at=50n
meas tran r2_late find v(xdut.ramp2) at=90n
let slope1 = 0.4 * r1_hold / (t70 - t30)
let slope2 = (r2_late - r2_early) / 40e-9
let ramp1_mv_ns = slope1 * 1e-6
let ramp2_mv_ns = slope2 * 1e-6
let ramp_gain = 1 + slope1 / slope2
* I1's window on ramp1 short of the 1.5 ns interval, as the intercept sees it
let window_loss_ps = (1.5e-9 - r1_hold / slope1) * 1e12
print ramp1_mv_ns ramp2_mv_ns ramp_gain window_loss_ps
.endc
.end
