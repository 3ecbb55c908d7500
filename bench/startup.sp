bias with its real loads, from a supply ramp and from sleep release
.include bench/core_schematic.spice

* HARNESS
* The core and the bias as in figslope_analog, with the bias on a supply of its own so that
* its current is read apart. clear is held high (waiting in reset, as during the wake), so
* I1 and I2 flow into their dump paths and the ramps are held at VSSA.
.subckt harness vbias vcore vlogic pulse
Rin pulse pulse_in 1k
Xor pulse_in 0 0 0 vlogic vlogic sleep_held sky130_fd_sc_hd__or2_1
Xbuf vlogic 0 0 vlogic vlogic clear sky130_fd_sc_hd__buf_2
Xcore 0 0 clear sleep_held source_gate ibias started stopped crossed stop_first vcore 0 core_schematic
Xbias sleep_held source_gate ibias vbias 0 bias
Cl_started started 0 2f
Cl_stopped stopped 0 2f
Cl_crossed crossed 0 2f
.ends

* SUPPLY RAMP OVER 1 US
Vsupply_slow slow 0 PWL(0 0 10n 0 1010n {vdd})
Vlogic_slow logic_slow 0 PWL(0 0 10n 0 1010n {vdd_logic})
Vbias_slow slow bias_slow 0
Vcore_slow slow core_slow 0
Vpulse_slow pulse_slow 0 0
Xslow bias_slow core_slow logic_slow pulse_slow harness

* SUPPLY RAMP OVER 10 NS
Vsupply_fast fast 0 PWL(0 0 10n 0 20n {vdd})
Vlogic_fast logic_fast 0 PWL(0 0 10n 0 20n {vdd_logic})
Vbias_fast fast bias_fast 0
Vcore_fast fast core_fast 0
Vpulse_fast pulse_fast 0 0
Xfast bias_fast core_fast logic_fast pulse_fast harness

* SLEEP RELEASE AFTER 1.1 US OF SLEEP
Vsupply_wake wake 0 {vdd}
Vlogic_wake logic_wake 0 {vdd_logic}
Vbias_wake wake bias_wake 0
Vcore_wake wake core_wake 0
Vpulse_wake pulse_wake 0 PWL(0 {vdd_logic} 1100n {vdd_logic} 1100.1n 0)
Xwake bias_wake core_wake logic_wake pulse_wake harness

.control
save v(wake) v(xwake.sleep_held) v(xwake.source_gate) i(Vbias_wake) i(Vcore_wake)
save @m.xslow.xcore.xsources.xu1.msky130_fd_pr__pfet_01v8[id]
save @m.xslow.xcore.xsources.xu2.msky130_fd_pr__pfet_01v8[id]
save @m.xslow.xcore.xsources.xu3.msky130_fd_pr__pfet_01v8[id]
save @m.xslow.xcore.xsources.xu4.msky130_fd_pr__pfet_01v8[id]
save @m.xfast.xcore.xsources.xu1.msky130_fd_pr__pfet_01v8[id]
save @m.xfast.xcore.xsources.xu2.msky130_fd_pr__pfet_01v8[id]
save @m.xfast.xcore.xsources.xu3.msky130_fd_pr__pfet_01v8[id]
save @m.xfast.xcore.xsources.xu4.msky130_fd_pr__pfet_01v8[id]
save @m.xwake.xcore.xsources.xu1.msky130_fd_pr__pfet_01v8[id]
save @m.xwake.xcore.xsources.xu2.msky130_fd_pr__pfet_01v8[id]
save @m.xwake.xcore.xsources.xu3.msky130_fd_pr__pfet_01v8[id]
save @m.xwake.xcore.xsources.xu4.msky130_fd_pr__pfet_01v8[id]
save @m.xwake.xcore.xcomparator.xmbias.msky130_fd_pr__pfet_01v8[id]
option method=gear
tran 0.05n 1400n 0 0.2n

* I1 AS THE SUM OF ITS FOUR UNITS
let i1_slow = (@m.xslow.xcore.xsources.xu1.msky130_fd_pr__pfet_01v8[id] + @m.xslow.xcore.xsources.xu2.msky130_fd_pr__pfet_01v8[id] + @m.xslow.xcore.xsources.xu3.msky130_fd_pr__pfet_01v8[id] + @m.xslow.xcore.xsources.xu4.msky130_fd_pr__pfet_01v8[id])
let i1_fast = (@m.xfast.xcore.xsources.xu1.msky130_fd_pr__pfet_01v8[id] + @m.xfast.xcore.xsources.xu2.msky130_fd_pr__pfet_01v8[id] + @m.xfast.xcore.xsources.xu3.msky130_fd_pr__pfet_01v8[id] + @m.xfast.xcore.xsources.xu4.msky130_fd_pr__pfet_01v8[id])
let i1_wake = (@m.xwake.xcore.xsources.xu1.msky130_fd_pr__pfet_01v8[id] + @m.xwake.xcore.xsources.xu2.msky130_fd_pr__pfet_01v8[id] + @m.xwake.xcore.xsources.xu3.msky130_fd_pr__pfet_01v8[id] + @m.xwake.xcore.xsources.xu4.msky130_fd_pr__pfet_01v8[id])
let icomp_wake = @m.xwake.xcore.xcomparator.xmbias.msky130_fd_pr__pfet_01v8[id]

* SETTLING
meas tran m_final_slow avg i1_slow from=1380n to=1400n
meas tran m_final_fast avg i1_fast from=1380n to=1400n
meas tran m_final_wake avg i1_wake from=1380n to=1400n
let error_slow = abs(i1_slow/m_final_slow - 1)
let error_fast = abs(i1_fast/m_final_fast - 1)
let error_wake = abs(i1_wake/m_final_wake - 1)
meas tran m_settle_slow when error_slow=0.01 cross=last
meas tran m_settle_fast when error_fast=0.01 cross=last
meas tran m_settle_wake when error_wake=0.01 cross=last
meas tran m_half_wake when error_wake=0.005 cross=last
meas tran m_supply find v(wake) at=1300n
let half_supply = m_supply/2
meas tran m_release when v(xwake.sleep_held)=$&half_supply fall=1

let settle_supply_slow_ns = max(0, (m_settle_slow - 1010n)*1e9)
let settle_supply_fast_ns = max(0, (m_settle_fast - 20n)*1e9)
let settle_supply_ns = max(settle_supply_slow_ns, settle_supply_fast_ns)
let settle_wake_ns = (m_settle_wake - m_release)*1e9
let wake_half_pct_ns = (m_half_wake - m_release)*1e9
let settle_ns = max(settle_supply_ns, settle_wake_ns)

* GATE APPROACH
* source_gate must approach from below: its peak after release against its final value.
meas tran m_gate_final avg v(xwake.source_gate) from=1380n to=1400n
meas tran m_gate_peak max v(xwake.source_gate) from=1100n to=1400n
let wake_overshoot_mv = max(0, (m_gate_peak - m_gate_final)*1e3)

* CURRENTS
* The sleep current of the bias comes from its own supply. The core's is printed apart.
meas tran m_sleep_bias avg i(Vbias_wake) from=900n to=1000n
meas tran m_sleep_core avg i(Vcore_wake) from=900n to=1000n
meas tran m_bias avg i(Vbias_wake) from=1380n to=1400n
meas tran m_comp avg icomp_wake from=1380n to=1400n
let isleep_ua = m_sleep_bias*1e6
let isleep_core_ua = m_sleep_core*1e6
let ibias_total_ua = m_bias*1e6
let i1_ua = m_final_wake*1e6
let icomp_ua = m_comp*1e6

* COMPARATOR BIAS
* ibias carries about 0.7 pF of comparator gates, so its settling is shown beside I1's.
let error_comp = abs(icomp_wake/m_comp - 1)
meas tran m_settle_comp when error_comp=0.01 cross=last
let settle_comp_wake_ns = (m_settle_comp - m_release)*1e9

print settle_ns settle_supply_ns settle_supply_slow_ns settle_supply_fast_ns settle_wake_ns wake_half_pct_ns wake_overshoot_mv
print isleep_ua isleep_core_ua ibias_total_ua i1_ua icomp_ua settle_comp_wake_ns
.endc
.end
