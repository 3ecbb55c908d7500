.subckt core start stop clear sleep_held source_gate ibias started stopped crossed VDDA VSSA
Xsources start stop clear sleep_held source_gate ramp1 ramp2 started stopped ramp_reset VDDA VSSA sources
Xcaparray ramp1 ramp2 VSSA caparray
Xresetsw ramp1 ramp2 ramp_reset VSSA resetsw
Xcomparator ramp1 ramp2 ramp_reset sleep_held ibias crossed VDDA VSSA comparator

* COMPARATOR INPUT REPLICA
* Ramp1's comparator input is off while ramp1 charges and loads it with about 6 fF, while
* ramp2's input conducts and is bootstrapped by its tail. The MIM unit makes up the difference on
* ramp2 together with the steering node's drift; its size centres the stretch factor at tt.
XCrep ramp2 VSSA sky130_fd_pr__cap_mim_m3_1 W=2.95 L=2.95 $ 17 fF

* RAMP WIRING ESTIMATE
* Routing from the array to the sources, switches and comparator, ramp2 eight times ramp1.
Cw_ramp1 ramp1 VSSA 2f
Cw_ramp2 ramp2 VSSA 16f
.ends core
