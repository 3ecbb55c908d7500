.subckt bias sleep_held source_gate ibias VDDA VSSA

* SLEEP INVERTER
XIP awake sleep_held VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=0.5, as L=0.15 leaks 0.1 uA at ff_hot when off
XIN awake sleep_held VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load

* BETA MULTIPLIER CORE
XP1 nmirror pmirror VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 0.2 V overdrive at 5 uA
XP2 pmirror pmirror VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XP1
XN1 nmirror nmirror VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit: short L keeps nmirror light for a fast wake
XN2A pmirror nmirror degen VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four units, K = 4
XN2B pmirror nmirror degen VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2C pmirror nmirror degen VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2D pmirror nmirror degen VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR degen VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=28.4 $ about 14 kohm: 5.5 uA a branch at tt

* CORE SLEEP CLAMPS
XCN nmirror sleep_held VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds only, carries no current
XCP pmirror awake VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds only, carries no current

* START-UP
* start is high while the core is off. It is precharged in sleep, where the injection is
* blocked by XSB, and falls once the core current outruns the weak pull-up.
XSP start awake VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge in sleep
XSU1 pullup VSSA VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two L=4 in series: 1.4 uA at tt, 2.1 uA at ff_hot
XSU2 start VSSA pullup VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSC start VDDA sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ 18 fF: start follows a 10 ns supply ramp that the pull-up can't
XSD1 start nmirror VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short and wide: trips as soon as the core conducts
XSD2 start nmirror VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSI pmirror start inject VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ wakes the core in about 2 ns; weaker ones wake it later
XSB inject awake VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the injection off the sleep clamps

* RELEASE
* release = NOR(sleep_held, start): the diode is joined to source_gate only once the core
* is on, so source_gate never rises on the diode alone with no sink current.
XRP1 nor_mid sleep_held VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=0.5 for leakage in sleep
XRP2 release start nor_mid VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked under XRP1, so leaks little
XRN1 release sleep_held VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRN2 release start VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCIP clamp release VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=0.5 for leakage while awake
XCIN clamp release VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drops the gate clamp within 0.3 ns

* REFERENCE DIODE
XD1 drain source_gate VDDA VDDA sky130_fd_pr__pfet_01v8 W=6 L=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ source unit
XD2 drain source_gate VDDA VDDA sky130_fd_pr__pfet_01v8 W=6 L=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ source unit
XD3 drain source_gate VDDA VDDA sky130_fd_pr__pfet_01v8 W=6 L=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ source unit
XD4 drain source_gate VDDA VDDA sky130_fd_pr__pfet_01v8 W=6 L=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ source unit
XDS drain release source_gate VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few hundred ohms, small against 1/gm = 5 kohm
XDC source_gate clamp VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls 1.2 pF down within a few ns after power-up

* THRESHOLD BRANCH
* Two core currents feed a weak-inversion diode with a resistor across it. The resistor takes
* about 6.6 uA at 0.62 V, so its current follows 1/R, and the diode takes the rest.
XPT1 threshold pmirror VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XP2
XPT2 threshold pmirror VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XP2
XT threshold threshold VSSA VSSA sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, high gm holds threshold near 0.62 V at every corner; small for a fast wake
XRT threshold VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=195 $ about 94 kohm, sets I1 to 41 uA at tt

* SINK REFERENCE
* sink_gate takes two core currents less 1.25 times the threshold diode's current, which leaves
* 1.25 times the resistor's current less half a core current. The core current rises with
* temperature and falls faster than 1/R, so the difference stays within 8% over the corners.
XPS1 sink_gate pmirror VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XP2
XPS2 sink_gate pmirror VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XP2
XTS sink_gate threshold VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.25 XT: the ratio sets the temperature slope (1.2 gave -10% and 0%, 1.3 gave -6% and -12% at ss_cold and ff_hot)
XO1 sink_gate sink_gate VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ core unit
XO2 sink_gate sink_gate VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ core unit
XCO sink_gate sleep_held VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds only, carries no current

* DIODE SINK
* Sixteen core units against the two of XO1 and XO2: 41 uA at tt. The release still waits for
* nmirror, while sink_gate needs a few ns more, so source_gate overshoots its working level by
* 11 to 15 mV at tt and ss_cold before it settles.
XK1 drain sink_gate VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ core unit
XK2 drain sink_gate VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK3 drain sink_gate VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK4 drain sink_gate VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK5 drain sink_gate VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK6 drain sink_gate VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK7 drain sink_gate VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK8 drain sink_gate VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK9 drain sink_gate VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK10 drain sink_gate VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK11 drain sink_gate VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK12 drain sink_gate VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK13 drain sink_gate VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK14 drain sink_gate VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK15 drain sink_gate VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK16 drain sink_gate VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMPARATOR BIAS
XB1 ibias nmirror VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two core units: 10 uA
XB2 ibias nmirror VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMPARATOR BIAS BOOST
* In sleep the comparator pulls ibias to VDDA, and the two units above slew its mirror gates
* down at about 30 mV/ns, so the comparator's current took 72 ns after release to come within
* 1% at ss_cold. An extra sink pulls ibias down after release until a 0.3 copy of the
* comparator's diode (XBD) outruns a 1 uA reference (XBS), then stays off until the next sleep.
XBP sense_ref pmirror VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 uA; a private reference, since XBS's gate on nmirror kicked I1 by 0.7% when comp_sense switched
XBN sense_ref sense_ref VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBS comp_sense sense_ref VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of XBN
XBD comp_sense ibias VDDA VDDA sky130_fd_pr__pfet_01v8 W=6 L=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.3 of the comparator's diode: trips early, as comp_sense takes a few ns to swing
XBR comp_sense sleep_held VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ re-arms in sleep

* boost = NOR(comp_sense, sleep_held)
XBP1 boost_mid sleep_held VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=0.5 for leakage in sleep
XBP2 boost comp_sense boost_mid VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN1 boost sleep_held VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBN2 boost comp_sense VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBB ibias boost VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 40 to 65 uA at its peak; weak enough that the trip lands near the working level

* ESTIMATED WIRING
Cw_nmirror nmirror VSSA 5f
Cw_pmirror pmirror VSSA 5f
Cw_degen degen VSSA 3f
Cw_start start VSSA 3f
Cw_pullup pullup VSSA 1f
Cw_inject inject VSSA 1f
Cw_awake awake VSSA 3f
Cw_nor nor_mid VSSA 1f
Cw_release release VSSA 2f
Cw_clamp clamp VSSA 2f
Cw_drain drain VSSA 5f
Cw_threshold threshold VSSA 5f
Cw_sink sink_gate VSSA 5f
Cw_reference sense_ref VSSA 1f
Cw_sense comp_sense VSSA 2f
Cw_boost boost VSSA 2f
Cw_boost_mid boost_mid VSSA 1f
Cw_bottom VDDA VSSA 2f $ bottom plate (c1, met3) of XSC, which sits on VDDA
.ends
