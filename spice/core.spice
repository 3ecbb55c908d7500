.subckt core start stop clear sleep_held source_gate ibias started stopped crossed stop_first VDDA VSSA
Xsources start stop clear sleep_held source_gate ramp1 ramp2 started stopped stop_first ramp_reset VDDA VSSA sources
Xcaparray ramp1 ramp2 VSSA caparray
Xresetsw ramp1 ramp2 ramp_reset VSSA resetsw
Xcomparator ramp1 ramp2 ramp_reset sleep_held ibias crossed VDDA VSSA comparator

.ends core
