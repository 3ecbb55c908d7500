* Eight units on ramp2 for its eight MIM units; ramp1's one switch is wider on purpose (below).
.subckt resetsw ramp1 ramp2 ramp_reset VSSA

* RAMP1
XM1 ramp1 ramp_reset VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.7 L=1 ad=0.2 as=0.2 pd=1.98 ps=1.98 $ L = 1 um for leakage; 0.28 um wider than a ramp2 unit, so its charge at release moves ramp1 some 6 to 10 mV lower than a unit switch would (ramps deck at W = 0.6 and 0.7 um); with the steering's own charge ramp1 then starts 0.1 to 4.5 mV under ramp2 (model bench, pedestal1_v against pedestal2_v), which takes part of the comparator's delay out of the intercept; 0.9 um left a 0.1 ns interval too little overdrive to arm the comparator at ff_hot

* RAMP2
XM2_1 ramp2 ramp_reset VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the unit: L = 1 um for leakage
XM2_2 ramp2 ramp_reset VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM2_3 ramp2 ramp_reset VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM2_4 ramp2 ramp_reset VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM2_5 ramp2 ramp_reset VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM2_6 ramp2 ramp_reset VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM2_7 ramp2 ramp_reset VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM2_8 ramp2 ramp_reset VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends resetsw
