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
XR degen VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=28.4 $ about 14 kohm: 5.1 uA a branch, so I1 = 41 uA at tt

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

* DIODE SINK
* Eight core units give 41 uA at tt. The sink follows nmirror with no filter, so it is at
* its final current by the time source_gate is released.
XK1 drain nmirror VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ core unit
XK2 drain nmirror VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ core unit
XK3 drain nmirror VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ core unit
XK4 drain nmirror VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ core unit
XK5 drain nmirror VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ core unit
XK6 drain nmirror VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ core unit
XK7 drain nmirror VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ core unit
XK8 drain nmirror VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ core unit

* COMPARATOR BIAS
XB1 ibias nmirror VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two core units: 10 uA
XB2 ibias nmirror VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
Cw_bottom VDDA VSSA 2f $ bottom plate (c1, met3) of XSC, which sits on VDDA
.ends
