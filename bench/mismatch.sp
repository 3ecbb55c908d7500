figslope core and bias: 0.1 ns and 1.5 ns conversions for the mismatch samples
.include spice/core.spice
.include spice/figslope_analog.spice

* SUPPLIES
VDDA VDDA 0 {vdd}
VPWR VPWR 0 {vdd_logic}

* CONTROL
* The logic is left out to keep the samples short. clear and sleep_held come through the kit
* cells the logic drives them with, clear high for 32 ns between the conversions, as after a
* short one.
Vclear clear_src 0 PWL(0 {vdd_logic} 30n {vdd_logic} 30.1n 0 100n 0 100.1n {vdd_logic} 132n {vdd_logic} 132.1n 0)
Xclear clear_src 0 0 VPWR VPWR clear sky130_fd_sc_hd__buf_2
Vsleep sleep_src 0 0
Xsleep sleep_src 0 0 0 VPWR VPWR sleep_held sky130_fd_sc_hd__or2_2

* START AND STOP
* The second start comes 50 ns after clear rises, as it does at 4 MS/s after a conversion of up
* to 1.25 ns at ss_cold. A start 20 ns after clear rises decides about 1.5 ns later there, as the
* auto-zero has not recovered from the first conversion's overdrive. The run ends 300 ns after
* the second start. Over the 30 samples at ss_cold the 1.5 ns conversion crossed 226.5 ns after
* its start on average, with a sigma of 4.0 ns, so the window ends 18 sigma out.
Vstart start_src 0 PWL(0 0 40n 0 40.05n {vdd} 42n {vdd} 42.05n 0 150n 0 150.05n {vdd} 152n {vdd} 152.05n 0)
Rstart start_src start 50
Vstop stop_src 0 PWL(0 0 40.1n 0 40.15n {vdd} 42.1n {vdd} 42.15n 0 151.5n 0 151.55n {vdd} 153.5n {vdd} 153.55n 0)
Rstop stop_src stop 50

* MACRO CORE
XDUT start stop clear sleep_held started stopped crossed stop_first VDDA 0 figslope_analog
Xstarted started 0 0 VPWR VPWR started_logic sky130_fd_sc_hd__buf_1
Xstopped stopped 0 0 VPWR VPWR stopped_logic sky130_fd_sc_hd__buf_1
Xcrossed crossed 0 0 VPWR VPWR crossed_logic sky130_fd_sc_hd__buf_1

.control
save v(start) v(stop) v(crossed)
tran 10p 450n
write mismatch.raw v(start) v(stop) v(crossed)
.endc
.end
