core phase sweep: clear released against free-running start and stop whose phase steps each cycle
* figslope.phase_sweep writes one copy of this deck for each interval and band, with its own
* interval, x0 and tran line.
.include spice/bias.spice

* SUPPLIES
VDDA VDDA 0 {vdd}
VPWR VPWR 0 {vdd_logic}

* CLEAR
* clear as the logic drives it: a buf_2, high 12 ns and low 8 ns in each cycle of 20 ns less one
* step, so that against clear's fall the pins move later by one step a cycle.
.param step=5p cycle={20n - step} first=40n interval=1.25n x0=0 switch=140n
Vclear clear_src 0 PULSE({vdd_logic} 0 {first} 80p 80p 8n {cycle})
Xclear clear_src 0 0 VPWR VPWR clear sky130_fd_sc_hd__buf_2
Vsleep sleep_src 0 0
Xsleep sleep_src 0 0 0 VPWR VPWR sleep_held sky130_fd_sc_hd__or2_2

* START AND STOP
* 50 ps edges through 50 ohm. The first five cycles give the reference: one start 1 ns after each
* release of clear's source, long after the latches are free. From switch on, both pins run at
* 4 ns, start x0 after a source edge of clear at the first swept cycle.
.param e=50p
Vstart_r start_r 0 PULSE(0 {vdd} {first + 1n} {e} {e} 1.9n {cycle})
Vstop_r stop_r 0 PULSE(0 {vdd} {first + 1n + interval} {e} {e} 1.9n {cycle})
Vstart_f start_f 0 PULSE(0 {vdd} {first + 5 * cycle + 4n + x0} {e} {e} 1.9n 4n)
Vstop_f stop_f 0 PULSE(0 {vdd} {first + 5 * cycle + 4n + x0 + interval} {e} {e} 1.9n 4n)
Bstart start_src 0 V = time < {first + 5 * cycle - 1n} ? v(start_r) : v(start_f)
Bstop stop_src 0 V = time < {first + 5 * cycle - 1n} ? v(stop_r) : v(stop_f)
Rstart start_src start 50
Rstop stop_src stop 50

* CORE AND BIAS
XDUT start stop clear sleep_held source_gate ibias started stopped crossed stop_first VDDA 0 core
Xbias sleep_held source_gate ibias VDDA 0 bias
Xstarted started 0 0 VPWR VPWR started_logic sky130_fd_sc_hd__buf_1
Xstopped stopped 0 0 VPWR VPWR stopped_logic sky130_fd_sc_hd__buf_1
Xcrossed crossed 0 0 VPWR VPWR crossed_logic sky130_fd_sc_hd__buf_1
Xfirst stop_first 0 0 VPWR VPWR first_logic sky130_fd_sc_hd__buf_1

.control
save v(start) v(stop) v(clear) v(stop_first) v(xdut.xsources_on1_b)
tran 10p 400n 0 50p
let start = v(start)
let stop = v(stop)
let clear = v(clear)
let stop_first = v(stop_first)
let on1_b = v(xdut.xsources_on1_b)
write phase_sweep.raw start stop clear stop_first on1_b
.endc
.end
