.subckt core start stop clear sleep_held source_gate ibias started stopped crossed VDDA VSSA
Xsources start stop clear sleep_held source_gate ramp1 ramp2 started stopped ramp_reset VDDA VSSA sources
Xcaparray ramp1 ramp2 VSSA caparray
Xresetsw ramp1 ramp2 ramp_reset VSSA resetsw
Xcomparator ramp1 ramp2 ramp_reset sleep_held ibias crossed VDDA VSSA comparator

* RAMP WIRING ESTIMATE
* Routing from the array to the sources, switches and comparator, ramp2 eight times ramp1.
Cw_ramp1 ramp1 VSSA 2f
Cw_ramp2 ramp2 VSSA 16f
.ends core
