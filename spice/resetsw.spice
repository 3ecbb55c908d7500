* One unit on ramp1 and eight on ramp2, so each ramp sees the same pedestal per volt of its own.
.subckt resetsw ramp1 ramp2 ramp_reset VSSA

* RAMP1
XM1 ramp1 ramp_reset VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.9 L=1 ad=0.26 as=0.26 pd=2.38 ps=2.38 $ L = 1 um for leakage; about twice a ramp2 unit, so its charge at release sets ramp1 some 15 mV below ramp2 and the ramps meet early by about the comparator's delay

* RAMP2
XM2_1 ramp2 ramp_reset VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same unit as ramp1
XM2_2 ramp2 ramp_reset VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM2_3 ramp2 ramp_reset VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM2_4 ramp2 ramp_reset VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM2_5 ramp2 ramp_reset VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM2_6 ramp2 ramp_reset VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM2_7 ramp2 ramp_reset VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM2_8 ramp2 ramp_reset VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends resetsw
