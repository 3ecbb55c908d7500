sources saturation margins at the top of the ramps
.include bench/core_schematic.spice

* SUPPLIES
VDDA VDDA 0 {vdd}
VPWR VPWR 0 {vdd_logic}

* CONTROLS
* The bias wakes at 20 ns, clear falls at 120 ns and the 1.5 ns interval starts at 150 ns.
.param t_wake=20n t_clear=120n t_start=150n dt=1.5n
Vsleep sleep_src 0 PWL(0 {vdd_logic} {t_wake} {vdd_logic} {t_wake+0.1n} 0)
Rsleep sleep_src sleep 1k
Xor sleep 0 0 0 VPWR VPWR sleep_held sky130_fd_sc_hd__or2_1
Vclear clear_src 0 PWL(0 {vdd_logic} {t_clear} {vdd_logic} {t_clear+0.1n} 0)
Xbuf clear_src 0 0 VPWR VPWR clear sky130_fd_sc_hd__buf_2
Vstart start_src 0 PULSE(0 {vdd} {t_start} 50p 50p 2n 1u)
Rstart start_src start 100
Vstop stop_src 0 PULSE(0 {vdd} {t_start+dt} 50p 50p 2n 1u)
Rstop stop_src stop 100

* MACRO ANALOG
XDUT start stop clear sleep_held started stopped crossed stop_first VDDA 0 analog_schematic
Cl_started started 0 2f
Cl_stopped stopped 0 2f
Cl_crossed crossed 0 2f

.control
save v(VDDA) v(stop) v(xdut.xcore.ramp1) v(xdut.xcore.ramp2) v(xdut.xcore.xsources.gate_ramp1)
save v(xdut.xcore.xsources.s1) v(xdut.xcore.xsources.s2)
save @m.xdut.xcore.xsources.xu1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xsources.xu1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xsources.xu2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xsources.xu2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xsources.xu3.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xsources.xu3.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xsources.xu4.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xsources.xu4.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xsources.xu8.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xsources.xu8.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xsources.xr1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xsources.xr1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xsources.xr2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xsources.xr2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xsources.xr1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xsources.xr2.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcore.xsources.xu1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xsources.xu2.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcore.xsources.xu3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xsources.xu4.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcore.xsources.xu8.msky130_fd_pr__pfet_01v8[id]
tran 10p 420n

let ramp1 = v(xdut.xcore.ramp1)
let ramp2 = v(xdut.xcore.ramp2)
let gate1 = v(xdut.xcore.xsources.gate_ramp1)
let s1 = v(xdut.xcore.xsources.s1)
let s2 = v(xdut.xcore.xsources.s2)

* MARGINS
* |Vds| - |Vdsat| of each device, in volts.
let margin_u1 = abs(@m.xdut.xcore.xsources.xu1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xsources.xu1.msky130_fd_pr__pfet_01v8[vdsat])
let margin_u2 = abs(@m.xdut.xcore.xsources.xu2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xsources.xu2.msky130_fd_pr__pfet_01v8[vdsat])
let margin_u3 = abs(@m.xdut.xcore.xsources.xu3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xsources.xu3.msky130_fd_pr__pfet_01v8[vdsat])
let margin_u4 = abs(@m.xdut.xcore.xsources.xu4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xsources.xu4.msky130_fd_pr__pfet_01v8[vdsat])
let margin_u8 = abs(@m.xdut.xcore.xsources.xu8.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xsources.xu8.msky130_fd_pr__pfet_01v8[vdsat])
let margin_r1 = abs(@m.xdut.xcore.xsources.xr1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xsources.xr1.msky130_fd_pr__pfet_01v8[vdsat])
let margin_r2 = abs(@m.xdut.xcore.xsources.xr2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xsources.xr2.msky130_fd_pr__pfet_01v8[vdsat])
let i_r1 = abs(@m.xdut.xcore.xsources.xr1.msky130_fd_pr__pfet_01v8[id])
let i_r2 = abs(@m.xdut.xcore.xsources.xr2.msky130_fd_pr__pfet_01v8[id])
let i_units = abs(@m.xdut.xcore.xsources.xu1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xcore.xsources.xu2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xcore.xsources.xu3.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xcore.xsources.xu4.msky130_fd_pr__pfet_01v8[id])
let i_stack = abs(@m.xdut.xcore.xsources.xu8.msky130_fd_pr__pfet_01v8[id])

* EVENTS
* The stop edge kicks gate_ramp1 below VSSA for about 60 ps before it rises, and XR1 then
* carries a spike of charge from s1. The top of ramp1 is therefore read 100 ps before the gate
* rises, and XR1's margin is taken down by the rest of the rise to the held level.
meas tran m_vdd find v(VDDA) at=100n
let gate_low = 0.1*m_vdd
let gate_half = 0.5*m_vdd
meas tran m_on when gate1=$&gate_half fall=1
meas tran m_off when gate1=$&gate_low rise=1 from=$&m_on
let t_top = m_off - 100p
meas tran m_ramp1_top find ramp1 at=$&t_top
let t_held = m_off + 2n
meas tran m_ramp1_held find ramp1 at=$&t_held
meas tran m_level2 when ramp2=$&m_ramp1_held rise=1 from=$&m_off

* VALUES AT THE TOP OF RAMP1
meas tran m_u1 find margin_u1 at=$&t_top
meas tran m_u2 find margin_u2 at=$&t_top
meas tran m_u3 find margin_u3 at=$&t_top
meas tran m_u4 find margin_u4 at=$&t_top
meas tran m_r1 find margin_r1 at=$&t_top
meas tran m_s1 find s1 at=$&t_top
meas tran m_i1 find i_r1 at=$&t_top
meas tran m_units find i_units at=$&t_top

* CURRENTS HALFWAY UP
* Against the currents at the top, these show what a steering device in triode costs.
let t_mid = m_on + 0.75n
let level_mid = m_ramp1_held/2
meas tran m_i1_mid find i_r1 at=$&t_mid
meas tran m_mid2 when ramp2=$&level_mid rise=1 from=$&m_off
meas tran m_i2_mid find i_r2 at=$&m_mid2

* VALUES WITH RAMP2 AT THE SAME LEVEL
meas tran m_u8 find margin_u8 at=$&m_level2
meas tran m_r2 find margin_r2 at=$&m_level2
meas tran m_s2 find s2 at=$&m_level2
meas tran m_i2 find i_r2 at=$&m_level2
meas tran m_stack find i_stack at=$&m_level2

* SLOPES
* Ramp1 over the upper half of the interval, ramp2 over the 40 ns below ramp1's level.
let t1a = t_top - 0.7n
let t2a = m_level2 - 40n
meas tran m_ramp1_a find ramp1 at=$&t1a
meas tran m_ramp2_a find ramp2 at=$&t2a
let ramp1_slope_mv_ns = (m_ramp1_top - m_ramp1_a)/0.7*1e3
let ramp2_slope_mv_ns = (m_ramp1_held - m_ramp2_a)/40*1e3
let slope_ratio = ramp1_slope_mv_ns/ramp2_slope_mv_ns
* The ratio is taken from the units themselves. The steering drains' currents also carry what
* circulates through the drain junctions to the pairs' wells (s1, s2) as the ramps rise, which
* the off ramp2 replicas make 0.9% of I2.
let current_ratio = m_units/m_stack

let margin_units_mv = min(min(min(m_u1, m_u2), min(m_u3, m_u4)), m_u8)*1e3
let margin_ramp1_mv = (m_r1 - (m_ramp1_held - m_ramp1_top))*1e3
let margin_ramp2_mv = m_r2*1e3
let ramp1_top_v = m_ramp1_held
let s1_v = m_s1
let s2_v = m_s2
let i1_ua = m_i1*1e6
let i2_ua = m_i2*1e6
let i1_droop_pct = (1 - m_i1/m_i1_mid)*100
let i2_droop_pct = (1 - m_i2/m_i2_mid)*100

print margin_units_mv margin_ramp1_mv margin_ramp2_mv ramp1_top_v s1_v s2_v
print i1_ua i2_ua current_ratio i1_droop_pct i2_droop_pct
print ramp1_slope_mv_ns ramp2_slope_mv_ns slope_ratio
.endc
.end
