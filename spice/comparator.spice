.subckt comparator ramp1 ramp2 az sleep_held ibias crossed VDDA VSSA

* BIAS
* Diode for the bias block's 10 uA. L = 1 on every mirror keeps about 0.7 pF of gate on ibias,
* so it recovers in a few ns from the kick of the tails when auto-zero ends.
xmbias ibias ibias VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmbias_off ibias sleep_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FIRST STAGE
* Tail at twice the diode's current (20 uA) and density: Vdsat near 0.1 V, and 2% of current
* lost from 0 to 0.4 V of common mode at ss and 1.62 V.
xmtail1 tail1 ibias VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* Pair in its own n-well on tail1. Minimum length for the lowest |Vt|, which sets the input
* range; 8 um for gm at 10 uA with about 5 fF on each ramp.
* Each side is two halves, drawn A B B A about the pair's centre.
xmin1a s1a ramp1 tail1 tail1 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmin2a s1b ramp2 tail1 tail1 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmin2b s1b ramp2 tail1 tail1 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmin1b s1a ramp1 tail1 tail1 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 23 kohm loads: 0.23 V of drop keeps the pair saturated at ff with the ramps at VSSA, gives a
* gain near 2.5, and clips the overdrive so the stage recovers within one time constant. With
* 30 kohm the pair sat 22 mV from triode in auto-zero at ff, 105 C and high R, and the offset
* sigma read 1.56 mV there.
xrload1 s1a VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=26
xrload2 s1b VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=26

* OFFSET STORAGE
* 85 fF: ten times the second stage's gate, yet 23 kohm settles it with a 2 ns time constant,
* so 25 ns of auto-zero after an over-range conversion leaves well under 1 mV. Bottom plates on s1.
* Two halves a side, drawn A B B A.
xcstore1a g2a s1a sky130_fd_pr__cap_mim_m3_1 w=4.45 l=4.45
xcstore2a g2b s1b sky130_fd_pr__cap_mim_m3_1 w=4.45 l=4.45
xcstore2b g2b s1b sky130_fd_pr__cap_mim_m3_1 w=4.45 l=4.45
xcstore1b g2a s1a sky130_fd_pr__cap_mim_m3_1 w=4.45 l=4.45
* The switches take az itself, with no gate in between, so they open before ramp1 has moved
* the first stage. The sleep switches in parallel keep the gates defined in sleep.
xmaz1 g2a az d2a VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmaz2 g2b az out2 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsleep1 g2a sleep_held d2a VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsleep2 g2b sleep_held out2 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SECOND STAGE
* During auto-zero each gate is tied to its own drain, so the gates sit at the mirror level
* (0.64 V at ss and 0 C). That leaves the tail only about 0.1 V at 1.62 V, hence the short pair
* in its own well and the wide mirror.
xmtail2 tail2 ibias VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmin3 c2a g2a tail2 tail2 sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmin4 c2b g2b tail2 tail2 sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Cascodes with their gates at VSSA, in the pair's well: body at VDDA would lift their sources
* and push the pair into triode at ff and 105 C.
xmcas1 d2a VSSA c2a tail2 sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcas2 out2 VSSA c2b tail2 sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmmir1 d2a d2a VSSA VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmmir2 out2 d2a VSSA VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmout2_off out2 sleep_held VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* The resistor sets the stage gain near 8 (the mirror doubles its current, so 150 kohm acts as
* 75 kohm). Higher gain makes out2 slew back from VSSA at the crossing instead of following it.
xrgain out2 d2a VSSA sky130_fd_pr__res_high_po w=0.35 l=150

* THIRD STAGE
* out2 drives a current-source-loaded NMOS through 35 fF. The NMOS is shorted gate to drain
* during auto-zero, so the stage trips exactly at out2's auto-zero level and the second stage's
* offset drops out. 6 uA load and L = 0.5 um for gain: with 3 uA and 0.15 um, o3 slewed at
* 0.12 V/ns into its drawn wiring and rose only 0.4 V for a 14 mV input at ff and 105 C.
xcc3 g3 out2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xmaz3 g3 az o3 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* The NMOS switch passes the trip level (0.75 V at ss and 0 C) only in subthreshold. When out2's
* fall early in auto-zero drags g3 below its trip, o3 goes high and g3 crept back at 1.5 mV/ns,
* short of its level after 25 ns. The PMOS pulls g3 up whenever o3 is high. It is off at the trip
* level, so its opening one gate after az does not matter. 0.3 um long: at 0.15 um it leaks 5 nA
* from o3 into g3 at ff and 105 C through a conversion.
xmaz3p g3 azs_n o3 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsleep3 g3 sleep_held o3 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcs o3 g3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcs_load o3 ibias VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmo3_off o3 sleep_held VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT
* o3 rests near 0.6 V during auto-zero: the long NMOS keeps that inverter's current small there.
* The PMOS is 0.25 um long, which brings the inverter's threshold down to about 0.95 V at ff and
* 105 C, where o3 rose only to 1.05 V before a 0.1 ns conversion crossed.
* A PMOS that is off in sleep is 0.3 um long: at 0.15 um an off pfet_01v8 leaks about 0.1 uA per um
* at ff and 105 C.
xmia1 x1 o3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmia2 x1 o3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.65 l=0.25 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmib1 x2 x1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmib2 x2 x1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* crossed = NOR(x2, hold), sized for one buf_1 and its wire
xmo1 crossed x2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmo2 crossed hold VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmo3 onor x2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo4 crossed hold onor VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* CONTROL
* hold_az = az OR sleep_held, sleep_n = NOT sleep_held
xmc1 azs_n az VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmc2 azs_n sleep_held VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmc3 cnor az VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmc4 azs_n sleep_held cnor VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmc5 hold_az azs_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmc6 hold_az azs_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.65 l=0.3 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmc7 sleep_n sleep_held VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmc8 sleep_n sleep_held VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.65 l=0.3 ad=0.189 as=0.189 pd=1.88 ps=1.88

* OUTPUT ARM
* crossed is held low after az falls until the stages have once shown ramp1 above ramp2 (x2
* high), so the kick of the auto-zero release never reads as a crossing. The drawn stages take up
* to 13 ns at ff and 105 C to recover from it, and a fixed 5 ns hold let short conversions cross
* early. hold = NOR(x2, armed) and armed = NOR(hold_az, hold).
xmh1 hold x2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmh2 hold armed VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmh3 hp x2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmh4 hold armed hp VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmh5 armed hold_az VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmh6 armed hold VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmh7 hq hold_az VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmh8 armed hold hq VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends comparator
