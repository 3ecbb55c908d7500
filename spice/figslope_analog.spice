.subckt figslope_analog start stop clear sleep_held started stopped crossed stop_first VDDA VSSA
Xcore start stop clear sleep_held source_gate ibias started stopped crossed stop_first VDDA VSSA core
Xbias sleep_held source_gate ibias VDDA VSSA bias
.ends figslope_analog
