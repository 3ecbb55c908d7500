* The core as its schematic blocks, for the block benches that probe devices inside it. The
* whole-circuit benches instantiate core, which is the drawn and extracted cell.
.subckt core_schematic start stop clear sleep_held source_gate ibias started stopped crossed stop_first VDDA VSSA
Xsources start stop clear sleep_held source_gate ramp1 ramp2 started stopped stop_first ramp_reset VDDA VSSA sources
Xcaparray ramp1 ramp2 VSSA caparray
Xresetsw ramp1 ramp2 ramp_reset VSSA resetsw
Xcomparator ramp1 ramp2 ramp_reset sleep_held ibias crossed VDDA VSSA comparator
.ends core_schematic

.subckt analog_schematic start stop clear sleep_held started stopped crossed stop_first VDDA VSSA
Xcore start stop clear sleep_held source_gate ibias started stopped crossed stop_first VDDA VSSA core_schematic
Xbias sleep_held source_gate ibias VDDA VSSA bias
.ends analog_schematic
