comparator block bench

.option reltol=1e-4

* SEQUENCE
* One comparator converts each ramp1 level in turn, so its mismatch is the same at every level.
* Each conversion follows an over-range conversion (ramp2 driven to about 1.45 V) and 25 ns of
* auto-zero. The ninth conversion is the offset run: ramp2 drops to 0.1 mV/ns about 20 mV short
* of ramp1. Ramp1 charges at 40 uA from the falling edge of az; the charge covers the reset
* switch's pedestal, about 8 mV, so ramp1 settles at its level.
.param c_ramp1=155f i_ramp1=40u i_ramp2=1.56u t_begin=20n
.param level1=0.02 level2=0.1 level3=0.2 level4=0.3 level5=0.4 level6=0.5 level7=0.6 level8=0.75 level9=0.2
* block k: 25 ns auto-zero, over-range conversion from start{k}, 25 ns auto-zero, measured
* conversion from measure{k} to end{k}, 40 ns past the crossing
.param charge1={(level1+0.008)*c_ramp1/i_ramp1} start1={t_begin+25n} measure1={start1+85n}
.param end1={measure1+charge1+level1/1.3e6+40n}
.param charge2={(level2+0.008)*c_ramp1/i_ramp1} start2={end1+25n} measure2={start2+85n}
.param end2={measure2+charge2+level2/1.3e6+40n}
.param charge3={(level3+0.008)*c_ramp1/i_ramp1} start3={end2+25n} measure3={start3+85n}
.param end3={measure3+charge3+level3/1.3e6+40n}
.param charge4={(level4+0.008)*c_ramp1/i_ramp1} start4={end3+25n} measure4={start4+85n}
.param end4={measure4+charge4+level4/1.3e6+40n}
.param charge5={(level5+0.008)*c_ramp1/i_ramp1} start5={end4+25n} measure5={start5+85n}
.param end5={measure5+charge5+level5/1.3e6+40n}
.param charge6={(level6+0.008)*c_ramp1/i_ramp1} start6={end5+25n} measure6={start6+85n}
.param end6={measure6+charge6+level6/1.3e6+40n}
.param charge7={(level7+0.008)*c_ramp1/i_ramp1} start7={end6+25n} measure7={start7+85n}
.param end7={measure7+charge7+level7/1.3e6+40n}
.param charge8={(level8+0.008)*c_ramp1/i_ramp1} start8={end7+25n} measure8={start8+85n}
.param end8={measure8+charge8+level8/1.3e6+40n}
.param charge9={(level9+0.008)*c_ramp1/i_ramp1} start9={end8+25n} measure9={start9+85n}
.param slow9={measure9+charge9+(level9-0.015)/1.3e6} end9={slow9+400n}
.param t_sleep={end9+50n}

vdd vdd 0 {vdd}
vddl vddl 0 {vdd_logic}

* STIMULUS
* az and the ramp reset share one edge, as the start latch drives both.
vaz_n az_n 0 pwl(0 0 {start1} 0 {start1+0.1n} {vdd_logic} {start1+60n} {vdd_logic}
+ {start1+60.1n} 0 {measure1} 0 {measure1+0.1n} {vdd_logic} {end1} {vdd_logic}
+ {end1+0.1n} 0 {start2} 0 {start2+0.1n} {vdd_logic} {start2+60n} {vdd_logic}
+ {start2+60.1n} 0 {measure2} 0 {measure2+0.1n} {vdd_logic} {end2} {vdd_logic}
+ {end2+0.1n} 0 {start3} 0 {start3+0.1n} {vdd_logic} {start3+60n} {vdd_logic}
+ {start3+60.1n} 0 {measure3} 0 {measure3+0.1n} {vdd_logic} {end3} {vdd_logic}
+ {end3+0.1n} 0 {start4} 0 {start4+0.1n} {vdd_logic} {start4+60n} {vdd_logic}
+ {start4+60.1n} 0 {measure4} 0 {measure4+0.1n} {vdd_logic} {end4} {vdd_logic}
+ {end4+0.1n} 0 {start5} 0 {start5+0.1n} {vdd_logic} {start5+60n} {vdd_logic}
+ {start5+60.1n} 0 {measure5} 0 {measure5+0.1n} {vdd_logic} {end5} {vdd_logic}
+ {end5+0.1n} 0 {start6} 0 {start6+0.1n} {vdd_logic} {start6+60n} {vdd_logic}
+ {start6+60.1n} 0 {measure6} 0 {measure6+0.1n} {vdd_logic} {end6} {vdd_logic}
+ {end6+0.1n} 0 {start7} 0 {start7+0.1n} {vdd_logic} {start7+60n} {vdd_logic}
+ {start7+60.1n} 0 {measure7} 0 {measure7+0.1n} {vdd_logic} {end7} {vdd_logic}
+ {end7+0.1n} 0 {start8} 0 {start8+0.1n} {vdd_logic} {start8+60n} {vdd_logic}
+ {start8+60.1n} 0 {measure8} 0 {measure8+0.1n} {vdd_logic} {end8} {vdd_logic}
+ {end8+0.1n} 0 {start9} 0 {start9+0.1n} {vdd_logic} {start9+60n} {vdd_logic}
+ {start9+60.1n} 0 {measure9} 0 {measure9+0.1n} {vdd_logic} {end9} {vdd_logic}
+ {end9+0.1n} 0)

iramp1 0 ramp1 pwl(0 0 {start1} 0 {start1+10p} {i_ramp1} {start1+charge1} {i_ramp1}
+ {start1+charge1+10p} 0 {measure1} 0 {measure1+10p} {i_ramp1} {measure1+charge1} {i_ramp1}
+ {measure1+charge1+10p} 0 {start2} 0 {start2+10p} {i_ramp1} {start2+charge2} {i_ramp1}
+ {start2+charge2+10p} 0 {measure2} 0 {measure2+10p} {i_ramp1} {measure2+charge2} {i_ramp1}
+ {measure2+charge2+10p} 0 {start3} 0 {start3+10p} {i_ramp1} {start3+charge3} {i_ramp1}
+ {start3+charge3+10p} 0 {measure3} 0 {measure3+10p} {i_ramp1} {measure3+charge3} {i_ramp1}
+ {measure3+charge3+10p} 0 {start4} 0 {start4+10p} {i_ramp1} {start4+charge4} {i_ramp1}
+ {start4+charge4+10p} 0 {measure4} 0 {measure4+10p} {i_ramp1} {measure4+charge4} {i_ramp1}
+ {measure4+charge4+10p} 0 {start5} 0 {start5+10p} {i_ramp1} {start5+charge5} {i_ramp1}
+ {start5+charge5+10p} 0 {measure5} 0 {measure5+10p} {i_ramp1} {measure5+charge5} {i_ramp1}
+ {measure5+charge5+10p} 0 {start6} 0 {start6+10p} {i_ramp1} {start6+charge6} {i_ramp1}
+ {start6+charge6+10p} 0 {measure6} 0 {measure6+10p} {i_ramp1} {measure6+charge6} {i_ramp1}
+ {measure6+charge6+10p} 0 {start7} 0 {start7+10p} {i_ramp1} {start7+charge7} {i_ramp1}
+ {start7+charge7+10p} 0 {measure7} 0 {measure7+10p} {i_ramp1} {measure7+charge7} {i_ramp1}
+ {measure7+charge7+10p} 0 {start8} 0 {start8+10p} {i_ramp1} {start8+charge8} {i_ramp1}
+ {start8+charge8+10p} 0 {measure8} 0 {measure8+10p} {i_ramp1} {measure8+charge8} {i_ramp1}
+ {measure8+charge8+10p} 0 {start9} 0 {start9+10p} {i_ramp1} {start9+charge9} {i_ramp1}
+ {start9+charge9+10p} 0 {measure9} 0 {measure9+10p} {i_ramp1} {measure9+charge9} {i_ramp1}
+ {measure9+charge9+10p} 0)

iramp2 0 ramp2 pwl(0 0 {start1+charge1} 0 {start1+charge1+10p} 32u {start1+charge1+55n} 32u
+ {start1+charge1+55n+10p} 0 {measure1+charge1} 0 {measure1+charge1+10p} {i_ramp2} {end1} {i_ramp2}
+ {end1+10p} 0 {start2+charge2} 0 {start2+charge2+10p} 32u {start2+charge2+55n} 32u
+ {start2+charge2+55n+10p} 0 {measure2+charge2} 0 {measure2+charge2+10p} {i_ramp2} {end2} {i_ramp2}
+ {end2+10p} 0 {start3+charge3} 0 {start3+charge3+10p} 32u {start3+charge3+55n} 32u
+ {start3+charge3+55n+10p} 0 {measure3+charge3} 0 {measure3+charge3+10p} {i_ramp2} {end3} {i_ramp2}
+ {end3+10p} 0 {start4+charge4} 0 {start4+charge4+10p} 32u {start4+charge4+55n} 32u
+ {start4+charge4+55n+10p} 0 {measure4+charge4} 0 {measure4+charge4+10p} {i_ramp2} {end4} {i_ramp2}
+ {end4+10p} 0 {start5+charge5} 0 {start5+charge5+10p} 32u {start5+charge5+55n} 32u
+ {start5+charge5+55n+10p} 0 {measure5+charge5} 0 {measure5+charge5+10p} {i_ramp2} {end5} {i_ramp2}
+ {end5+10p} 0 {start6+charge6} 0 {start6+charge6+10p} 32u {start6+charge6+55n} 32u
+ {start6+charge6+55n+10p} 0 {measure6+charge6} 0 {measure6+charge6+10p} {i_ramp2} {end6} {i_ramp2}
+ {end6+10p} 0 {start7+charge7} 0 {start7+charge7+10p} 32u {start7+charge7+55n} 32u
+ {start7+charge7+55n+10p} 0 {measure7+charge7} 0 {measure7+charge7+10p} {i_ramp2} {end7} {i_ramp2}
+ {end7+10p} 0 {start8+charge8} 0 {start8+charge8+10p} 32u {start8+charge8+55n} 32u
+ {start8+charge8+55n+10p} 0 {measure8+charge8} 0 {measure8+charge8+10p} {i_ramp2} {end8} {i_ramp2}
+ {end8+10p} 0 {start9+charge9} 0 {start9+charge9+10p} 32u {start9+charge9+55n} 32u
+ {start9+charge9+55n+10p} 0 {measure9+charge9} 0 {measure9+charge9+10p} {i_ramp2} {slow9} {i_ramp2}
+ {slow9+10p} {i_ramp2/13} {end9} {i_ramp2/13} {end9+10p} 0)

vsleep sleep 0 pwl(0 0 {t_sleep} 0 {t_sleep+0.1n} {vdd_logic})

* bias block stand-in, off in sleep
ibias ibias 0 pwl(0 10u {t_sleep} 10u {t_sleep+1n} 0)

* RAMPS
xcap1 ramp1 0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
xcap2a ramp2 0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
xcap2b ramp2 0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
xcap2c ramp2 0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
xcap2d ramp2 0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
xcap2e ramp2 0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
xcap2f ramp2 0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
xcap2g ramp2 0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
xcap2h ramp2 0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
vsense ramp1 ramp1_pin 0

* reset switches, one unit against eight
xreset1 ramp1 reset 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xreset2 ramp2 reset 0 0 sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.974 as=0.974 pd=7.3 ps=7.3

* DRIVERS
xdrv_reset az_n 0 0 vddl vddl reset sky130_fd_sc_hd__inv_2
xdrv_az az_n 0 0 vddl vddl az sky130_fd_sc_hd__inv_1
xdrv_sleep sleep 0 0 0 vddl vddl sleep_held sky130_fd_sc_hd__or2_1

* DEVICE UNDER TEST
vsupply vdd vdda 0
xdut ramp1_pin ramp2 az sleep_held ibias crossed vdda 0 comparator

cwire crossed 0 5f
xload crossed 0 0 vddl vddl buffered sky130_fd_sc_hd__buf_1
cbuffered buffered 0 2f

* NOISE
* A second comparator held where two 0.2 V ramps cross. Noiseless 1 Gohm resistors give the
* auto-zeroed nodes the DC level that auto-zero sets in a conversion.
vnoise_ramp1 noise_ramp1 0 0.2
vnoise_ramp2 noise_ramp2 0 dc 0.2 ac 1
inoise_ibias noise_ibias 0 10u
xnoise noise_ramp1 noise_ramp2 0 0 noise_ibias noise_crossed vdd 0 comparator
rnoise_2a xnoise.g2a xnoise.d2a 1g noisy=0
rnoise_2b xnoise.g2b xnoise.out2 1g noisy=0
rnoise_3 xnoise.g3 xnoise.o3 1g noisy=0

* one MIM unit for the ramp calibration
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6

.control
set noaskquit

* RAMP CALIBRATION
* Scale to this corner's MIM value, so ramp2 rises at 1.3 mV/ns and ramp1 stops at its level.
ac lin 1 1meg 1meg
let c_unit = abs(i(vunit))/(2*pi*1e6)
let i_new = 1.3e6*(8*c_unit+4e-15)
let c_new = c_unit+4e-15
alterparam i_ramp2 = $&i_new
alterparam c_ramp1 = $&c_new
reset

* NOISE ESTIMATE
* Output noise of out2 from 1 MHz (auto-zero removes what is slower than a frame) to 10 GHz,
* over the low-frequency gain from ramp2.
noise v(xnoise.out2) vnoise_ramp2 dec 20 1e6 1e10
setplot noise1
let noise_gain = onoise_spectrum[0]/inoise_spectrum[0]
set noise_gain_value = $&noise_gain
setplot noise2
let noise_rms = onoise_total/$noise_gain_value*1e3
set noise_value = $&noise_rms

* CONVERSIONS
save v(vdd) v(az) v(sleep_held) v(ramp1) v(ramp2) v(crossed) i(vsense) i(vsupply)
tran 0.1n 4300n 0 0.5n

let half = v(vdd)[0]/2
let levels = vector(8)
let levels[0] = 0.02
let levels[1] = 0.1
let levels[2] = 0.2
let levels[3] = 0.3
let levels[4] = 0.4
let levels[5] = 0.5
let levels[6] = 0.6
let levels[7] = 0.75
let delays = vector(8)*0 - 1
let kicks = vector(8)*0
let works = vector(8)*0
let diff = v(ramp2) - v(ramp1)

* DELAY, RANGE, KICKBACK
* Conversion k starts at the falling edge 2k of az and ends at its rising edge 2k. The true
* crossing is read from the node voltages, so the slow pull of ramp1 through the input device
* before the crossing is already in it. The kick is the move of ramp1 from 10 ns before the
* crossing to the decision, beyond the drift that ramp1 had just before.
foreach k 1 2 3 4 5 6 7 8
  let index = $k - 1
  let edge = 2*$k
  let m_start = -1
  let m_end = -1
  meas tran m_start when v(az)=$&half fall=$&edge
  meas tran m_end when v(az)=$&half rise=$&edge
  let t_from = m_start + 5e-9
  let m_cross = -1
  let m_decide = -1
  meas tran m_cross when diff=0 rise=1 from=$&t_from to=$&m_end
  meas tran m_decide when v(crossed)=$&half rise=1 from=$&m_start to=$&m_end
  let m_vx = -1
  if m_start > 0 & m_cross > 0 & m_decide > 0
    let delays[index] = (m_decide - m_cross)*1e9
    if delays[index] > 0 & delays[index] < 20
      let works[index] = 1
    end
    let t_a = m_cross - 12e-9
    let t_b = m_cross - 4e-9
    let t_c = m_cross - 10e-9
    let m_va = -1
    let m_vb = -1
    let m_vc = -1
    let m_vd = -1
    meas tran m_va find v(ramp1) at=$&t_a
    meas tran m_vb find v(ramp1) at=$&t_b
    meas tran m_vc find v(ramp1) at=$&t_c
    meas tran m_vd find v(ramp1) at=$&m_decide
    meas tran m_vx find v(ramp1) at=$&m_cross
    if m_va = -1 | m_vb = -1 | m_vc = -1 | m_vd = -1 | m_vx = -1
      let works[index] = 0
    end
    let drift = (m_vb - m_va)/8e-9
    let kicks[index] = (m_vd - m_vc - drift*(m_decide - t_c))*1e3
  end
  let show_level = levels[index]
  let show_delay = delays[index]
  let show_kick = kicks[index]
  echo "level $&show_level V: ramp1 $&m_vx V at the crossing, delay $&show_delay ns, kick $&show_kick mV"
end

* highest level that works, with every level below it working too
let range_top_v = 0
let ok = 1
foreach k 1 2 3 4 5 6 7 8
  let index = $k - 1
  if works[index] = 0
    let ok = 0
  end
  if ok = 1
    let range_top_v = levels[index]
  end
end

let delay_ns = -1
let delay_low = 1e9
let delay_high = -1e9
let delay_full_low = 1e9
let delay_full_high = -1e9
let kick_mv = 0
let kick_low = 1e9
let kick_high = -1e9
foreach k 1 2 3 4 5 6 7 8
  let index = $k - 1
  if levels[index] <= range_top_v
    if delays[index] > delay_ns
      let delay_ns = delays[index]
    end
    if delays[index] < delay_full_low
      let delay_full_low = delays[index]
    end
    if delays[index] > delay_full_high
      let delay_full_high = delays[index]
    end
    if levels[index] < 0.41
      if delays[index] < delay_low
        let delay_low = delays[index]
      end
      if delays[index] > delay_high
        let delay_high = delays[index]
      end
    end
    if abs(kicks[index]) > kick_mv
      let kick_mv = abs(kicks[index])
    end
    if kicks[index] < kick_low
      let kick_low = kicks[index]
    end
    if kicks[index] > kick_high
      let kick_high = kicks[index]
    end
  end
end
let delay_spread_ns = delay_high - delay_low
let delay_spread_full_ns = delay_full_high - delay_full_low
let kick_spread_mv = kick_high - kick_low

* OFFSET
* The ninth conversion approaches 0.2 V at 0.1 mV/ns, so its delay adds well under 1 mV. The
* decision may come before the crossing, but must come while ramp2 is within 15 mV of ramp1.
let offset_mv = -1e3
let m_start = -1
let m_end = -1
meas tran m_start when v(az)=$&half fall=18
meas tran m_end when v(az)=$&half rise=18
let t_from = m_start + 5e-9
let m_near = -1
let m_decide = -1
meas tran m_near when diff=-0.015 rise=1 from=$&t_from to=$&m_end
meas tran m_decide when v(crossed)=$&half rise=1 from=$&m_start to=$&m_end
if m_near > 0 & m_decide > m_near
  let m_r2 = -1
  let m_r1 = -1
  meas tran m_r2 find v(ramp2) at=$&m_decide
  meas tran m_r1 find v(ramp1) at=$&m_decide
  if m_r2 > 0 & m_r1 > 0
    let offset_mv = (m_r2 - m_r1)*1e3
  end
end

* INPUT LOAD
* Current into the ramp1 pin over its slope, while ramp1 rises to 0.75 V with ramp2 at VSSA.
let cin_ff = -1
let m_start = -1
meas tran m_start when v(az)=$&half fall=16
let m_t05 = -1
let m_t40 = -1
meas tran m_t05 when v(ramp1)=0.05 rise=1 from=$&m_start
meas tran m_t40 when v(ramp1)=0.4 rise=1 from=$&m_start
if m_start > 0 & m_t05 > 0 & m_t40 > 0
  meas tran m_i05 find i(vsense) at=$&m_t05
  meas tran m_i40 find i(vsense) at=$&m_t40
  let t_05a = m_t05 - 20e-12
  let t_05b = m_t05 + 20e-12
  let t_40a = m_t40 - 20e-12
  let t_40b = m_t40 + 20e-12
  meas tran m_v05a find v(ramp1) at=$&t_05a
  meas tran m_v05b find v(ramp1) at=$&t_05b
  meas tran m_v40a find v(ramp1) at=$&t_40a
  meas tran m_v40b find v(ramp1) at=$&t_40b
  let cin_low = m_i05*40e-12/(m_v05b - m_v05a)*1e15
  let cin_high = m_i40*40e-12/(m_v40b - m_v40a)*1e15
  let cin_ff = cin_low
  if cin_high > cin_ff
    let cin_ff = cin_high
  end
  echo "input load $&cin_low fF at 0.05 V, $&cin_high fF at 0.4 V"
end

* SUPPLY CURRENT
* Awake: the 0.75 V conversion, 100 to 300 ns after its start. Asleep: 80 to 100 ns into sleep.
let iq_ua = -1
let isleep_ua = -1
let t_awake_from = m_start + 100e-9
let t_awake_to = m_start + 300e-9
let m_sleep = -1
meas tran m_sleep when v(sleep_held)=$&half rise=1
let t_asleep_from = m_sleep + 80e-9
let t_asleep_to = m_sleep + 100e-9
if m_start > 0 & m_sleep > 0
  meas tran m_iq avg i(vsupply) from=$&t_awake_from to=$&t_awake_to
  meas tran m_isleep avg i(vsupply) from=$&t_asleep_from to=$&t_asleep_to
  let iq_ua = m_iq*1e6
  let isleep_ua = m_isleep*1e6
end

let noise_mv = $noise_value
print delay_ns delay_spread_ns delay_spread_full_ns range_top_v offset_mv kick_mv kick_spread_mv cin_ff iq_ua isleep_ua noise_mv
.endc
.end
