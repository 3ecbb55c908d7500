.subckt figslope_logic clk rst_n sleep started stopped crossed stop_first clear sleep_held
+ code0 code1 code2 code3 code4 code5 code6 code7 valid over early ready VPWR VGND

* INPUT CELLS
Xbuf_clk     clk     VGND VGND VPWR VPWR clk_a     sky130_fd_sc_hd__buf_1
Xbuf_rst_n   rst_n   VGND VGND VPWR VPWR rst_n_a   sky130_fd_sc_hd__buf_1
Xbuf_sleep   sleep   VGND VGND VPWR VPWR sleep_a   sky130_fd_sc_hd__buf_1
Xbuf_started started VGND VGND VPWR VPWR started_a sky130_fd_sc_hd__buf_1
Xbuf_stopped stopped VGND VGND VPWR VPWR stopped_a sky130_fd_sc_hd__buf_1
Xbuf_crossed crossed VGND VGND VPWR VPWR crossed_a sky130_fd_sc_hd__buf_1
Xbuf_stop_first stop_first VGND VGND VPWR VPWR stop_first_a sky130_fd_sc_hd__buf_1

Ain [clk_a rst_n_a sleep_a started_a stopped_a crossed_a stop_first_a]
+ [clk_d rst_n_d sleep_d started_d stopped_d crossed_d stop_first_d] logic_in
.model logic_in adc_bridge(in_low={vdd_logic/2} in_high={vdd_logic/2}
+ rise_delay=1p fall_delay=1p)

* CONTROL
* Both vectors are listed most significant bit first.
Actrl [clk_d rst_n_d sleep_d started_d stopped_d crossed_d stop_first_d]
+ [clear_d flag_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+  valid_d over_d early_d ready_d] figslope_ctrl_cosim
.model figslope_ctrl_cosim d_cosim(simulation="$ROOT/build/figslope_cosim.so" delay=10p)

Aout [clear_d flag_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ valid_d over_d early_d ready_d]
+ [clear_a flag_a code7_a code6_a code5_a code4_a code3_a code2_a code1_a code0_a
+ valid_a over_a early_a ready_a] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2}
+ input_load=1f t_rise=80p t_fall=80p)

* OUTPUT CELLS
Xbuf_clear clear_a VGND VGND VPWR VPWR clear sky130_fd_sc_hd__buf_2
Xor_sleep  sleep flag_a VGND VGND VPWR VPWR sleep_held sky130_fd_sc_hd__or2_2
Xbuf_code0 code0_a VGND VGND VPWR VPWR code0 sky130_fd_sc_hd__buf_1
Xbuf_code1 code1_a VGND VGND VPWR VPWR code1 sky130_fd_sc_hd__buf_1
Xbuf_code2 code2_a VGND VGND VPWR VPWR code2 sky130_fd_sc_hd__buf_1
Xbuf_code3 code3_a VGND VGND VPWR VPWR code3 sky130_fd_sc_hd__buf_1
Xbuf_code4 code4_a VGND VGND VPWR VPWR code4 sky130_fd_sc_hd__buf_1
Xbuf_code5 code5_a VGND VGND VPWR VPWR code5 sky130_fd_sc_hd__buf_1
Xbuf_code6 code6_a VGND VGND VPWR VPWR code6 sky130_fd_sc_hd__buf_1
Xbuf_code7 code7_a VGND VGND VPWR VPWR code7 sky130_fd_sc_hd__buf_1
Xbuf_valid valid_a VGND VGND VPWR VPWR valid sky130_fd_sc_hd__buf_1
Xbuf_over  over_a  VGND VGND VPWR VPWR over  sky130_fd_sc_hd__buf_1
Xbuf_early early_a VGND VGND VPWR VPWR early sky130_fd_sc_hd__buf_1
Xbuf_ready ready_a VGND VGND VPWR VPWR ready sky130_fd_sc_hd__buf_1

.ends figslope_logic
