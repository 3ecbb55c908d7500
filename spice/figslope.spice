.subckt figslope start stop clk rst_n sleep code0 code1 code2 code3 code4 code5 code6 code7
+ valid over early ready VDDA VSSA VPWR VGND
Xanalog start stop clear sleep_held started stopped crossed stop_first VDDA VSSA figslope_analog
Xlogic clk rst_n sleep started stopped crossed stop_first clear sleep_held
+ code0 code1 code2 code3 code4 code5 code6 code7 valid over early ready VPWR VGND figslope_logic
.ends figslope
