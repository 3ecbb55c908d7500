.subckt caparray ramp1 ramp2 VSSA
* C1 is the centre unit of a 3 x 3 array and C2 the eight around it, so gradients cancel to first
* order. Top plates (c0) carry the ramps and bottom plates (c1) sit on VSSA, which shorts the
* bottom-plate parasitic that the kit's model leaves out.

* C1
XC1 ramp1 VSSA sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 $ 75 um2 at 2 fF/um2 = 150 fF

* C2
XC2_1 ramp2 VSSA sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 $ same unit as C1
XC2_2 ramp2 VSSA sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66
XC2_3 ramp2 VSSA sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66
XC2_4 ramp2 VSSA sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66
XC2_5 ramp2 VSSA sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66
XC2_6 ramp2 VSSA sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66
XC2_7 ramp2 VSSA sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66
XC2_8 ramp2 VSSA sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66

* DUMMY RING
* Sixteen units around the array keep the outer C2 units' etch equal to the inner one's.
XD1 VSSA VSSA sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66
XD2 VSSA VSSA sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66
XD3 VSSA VSSA sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66
XD4 VSSA VSSA sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66
XD5 VSSA VSSA sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66
XD6 VSSA VSSA sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66
XD7 VSSA VSSA sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66
XD8 VSSA VSSA sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66
XD9 VSSA VSSA sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66
XD10 VSSA VSSA sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66
XD11 VSSA VSSA sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66
XD12 VSSA VSSA sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66
XD13 VSSA VSSA sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66
XD14 VSSA VSSA sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66
XD15 VSSA VSSA sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66
XD16 VSSA VSSA sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66

.ends caparray
