* GATES
* Every logic PMOS has L = 0.18 um: at ff and 105 C an off pfet of 0.15 um leaks about 0.1 uA per um,
* one of 0.18 um about 6 nA per um.
.subckt sources_inv a y VDDA VSSA wn=0.42 wp=0.84
XMN y a VSSA VSSA sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMP y a VDDA VDDA sky130_fd_pr__pfet_01v8 W={wp} L=0.18 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends sources_inv

.subckt sources_nand2 a b y VDDA VSSA wn=0.84 wp=0.84
XMNA y a mid VSSA sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB mid b VSSA VSSA sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMPA y a VDDA VDDA sky130_fd_pr__pfet_01v8 W={wp} L=0.18 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMPB y b VDDA VDDA sky130_fd_pr__pfet_01v8 W={wp} L=0.18 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends sources_nand2

.subckt sources_nor2 a b y VDDA VSSA wn=0.42 wp=1.68
XMNA y a VSSA VSSA sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB y b VSSA VSSA sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMPB upper b VDDA VDDA sky130_fd_pr__pfet_01v8 W={wp} L=0.18 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMPA y a upper VDDA sky130_fd_pr__pfet_01v8 W={wp} L=0.18 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ a nearest the output, for the start edge
.ends sources_nor2

* EDGE LATCH
* Master-slave flip-flop with D tied high. The master is pulled up whenever the pin is low,
* through clear too, so a latch released by clear is ready at once. While clear_m is high a pin
* edge pulls the master down, and once it has begun to fall it falls the whole way, so a pin that
* is already high when clear falls sets nothing until its next rising edge. clear_b releases the
* slave a gate after clear_m releases the master, so the slave never sees a master on its way down.
.subckt sources_latch clk clear_m clear_b awake q VDDA VSSA
* The pin is gated by awake, so edges on start and stop draw nothing from VDDA in sleep.
* The gated clock sits low in sleep, and the edge it makes at release with the pin high
* comes while clear is still held.
Xclk_b clk awake ck_b VDDA VSSA sources_nand2 wn=1.68 wp=1.68 $ pin device next to the output
Xclk ck_b ck VDDA VSSA sources_inv wn=1.68 wp=3.36 $ drives three gates

* master
XMPM master ck VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=0.18 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ recharges the master soon after the pin falls
XMNM1 master clear_m lower VSSA sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ clear_m next to the master: once released, the master shares no charge with lower, so the latch's delay does not depend on how long ago clear fell
XMNM2 lower ck VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMNR master master_b lower VSSA sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ regenerative: a master that began to fall with the pin high falls the whole way, though clear_m has dropped
Xmaster_b master master_b VDDA VSSA sources_inv
XMNKM master master_b VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
XMPKM master master_b VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper

* slave
XMNS1 slave_b master s1 VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNS2 s1 ck s2 VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ timing device
XMNS3 s2 clear_b VSSA VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPS1 s3 master VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPS2 slave_b ck_b s3 VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPS3 slave_b clear_b VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xq1 slave_b q1 VDDA VSSA sources_inv wn=1 wp=2.5 $ light load on slave_b, which the three-high stack pulls down
Xq2 q1 q2 VDDA VSSA sources_inv wn=3 wp=7.5 $ taper of three
Xq q2 q VDDA VSSA sources_inv wn=9 wp=22 $ q's edge within about 0.1 ns at tt into some 150 fF of gates and wiring
XMNKS slave_b q VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
XMPKS slave_b q VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ restores a slave that a master on its way down half opened, while the pin is low; a twelfth of the slave's stack
.ends sources_latch

* LATE LATCH
* The edge latch's input and slave for the arming guard, with one light output stage, so it
* fires ahead of the edge latch on an edge that both catch. enable gates the pin as awake does.
.subckt sources_flag clk clear_m clear_b enable q VDDA VSSA
Xclk_b clk enable ck_b VDDA VSSA sources_nand2 wn=1.68 wp=1.68
Xclk ck_b ck VDDA VSSA sources_inv wn=1.68 wp=3.36
XMPM master ck VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=0.18 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMNM1 master clear_m lower VSSA sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMNM2 lower ck VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMNR master master_b lower VSSA sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xmaster_b master master_b VDDA VSSA sources_inv
XMNKM master master_b VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
XMPKM master master_b VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
XMNS1 slave_b master s1 VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNS2 s1 ck s2 VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNS3 s2 clear_b VSSA VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPS1 s3 master VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPS2 slave_b ck_b s3 VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPS3 slave_b clear_b VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xq slave_b q VDDA VSSA sources_inv wn=1 wp=2.5
XMNKS slave_b q VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
XMPKS slave_b q VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ restores a slave that a master on its way down half opened, while the pin is low; a twelfth of the slave's stack
.ends sources_flag

.subckt sources start stop clear sleep_held source_gate ramp1 ramp2 started stopped stop_first ramp_reset VDDA VSSA

* EDGE LATCHES
* Identical cells with identical loads, so the start-to-stop skew is a constant.
Xawake sleep_held awake VDDA VSSA sources_inv
Xstart_latch start clear_m clear_b awake start_q VDDA VSSA sources_latch
Xstop_latch stop clear_m clear_b awake stop_q VDDA VSSA sources_latch

Xstopped_b stop_q stopped_b VDDA VSSA sources_inv wn=2.1 wp=4.2 $ its delay lengthens the on pulse, so a 0.1 ns interval still swings the steering gate at ss_cold; at 2 um the intercept at ss_cold passed 150 ps
Xstarted_b start_q started_b VDDA VSSA sources_inv wn=2.1 wp=4.2 $ load twin of stopped_b

* ORDER ARBITER
* Cross-coupled NANDs on start_q and stop_q: the first edge to arrive wins. Each latch output
* sees one NAND input, so the start-to-stop skew stays a constant. stop_first rises when a stop
* edge came before the start edge, as when clear falls between the two.
Xstart_first_b start_q stop_first_b start_first_b VDDA VSSA sources_nand2 wn=0.42 wp=0.42
Xstop_first_b stop_q start_first_b stop_first_b VDDA VSSA sources_nand2 wn=0.42 wp=0.42
Xstop_first stop_first_b too_close_b stop_first VDDA VSSA sources_nand2

* RELEASE
* clear's edge from the logic is slow, so it drives one gate, and the latches are released by
* this chain: the edge latches' masters by clear_m and their slaves by clear_b a gate later, then
* the late latch's master and slave four gates after those.
Xrelease1 clear clear_n VDDA VSSA sources_inv wn=1.68 wp=3.36
Xrelease2 clear_n clear_m VDDA VSSA sources_inv wn=3.36 wp=6.72 $ two master gates and a spine
Xrelease3 clear_m clear_b VDDA VSSA sources_inv wn=6.72 wp=13.44 $ two slaves and a spine; clear_b must be at VDDA soon after its edge, or an edge just after the release is caught a few ps late
Xrelease4 clear_b clear_d1 VDDA VSSA sources_inv wn=1.68 wp=3.36 $ two gates that put the late latch's release past clear_b's last few mV
Xrelease5 clear_d1 clear_d2 VDDA VSSA sources_inv wn=1.68 wp=3.36
Xrelease6 clear_d2 clear_gm VDDA VSSA sources_inv wn=1.68 wp=3.36 $ the late latch's master and a spine
Xrelease7 clear_gm clear_gb VDDA VSSA sources_inv wn=1.68 wp=3.36 $ its slave and a spine

* ARMING GUARD
* A pin edge that comes just after the slaves' release is caught late, by up to about 1 ns at
* ss_cold. A late copy of the start latch is released four gates after the edge latches. When
* the start latch fires first, its edge came before the late latch's release, and the guard's
* arbiter pulls too_close_b low. The logic takes it as a stop ahead of start: that conversion
* gives no code, and clear's next fall moves by half a clock. From the latest stop edge that a
* latch still resets to the end of the guard must be less than 0.5 ns, or a 1.5 ns interval of
* free-running start and stop can find both release phases aborted. It is 0.56 ns at ss_cold.
Xstart_late start clear_gm clear_gb awake late_q VDDA VSSA sources_flag
Xstart_delay1 start_q start_delay1 VDDA VSSA sources_inv
Xstart_delay start_delay1 start_delay VDDA VSSA sources_inv $ behind the late latch on an edge that both latches catch
Xclose start_delay late_first_b too_close_b VDDA VSSA sources_nand2 wn=0.42 wp=0.42
Xlate_first late_q too_close_b late_first_b VDDA VSSA sources_nand2 wn=0.42 wp=0.42
Xstop_late stop awake stop_late_b VDDA VSSA sources_nand2 wn=1.68 wp=1.68 $ load twin of the late latch's gate on the stop pin
Xstop_delay1 stop_q stop_delay1 VDDA VSSA sources_inv $ load twin on the stop latch

* OUTPUT COPIES
* The logic and the I2 steering hang on buffered copies, so the latch nodes carry the timed loads only.
Xstarted_out_b start_q started_out_b VDDA VSSA sources_inv
Xstarted_out started_out_b started VDDA VSSA sources_inv wn=0.84 wp=1.68
Xstopped_out_b stop_q stopped_out_b VDDA VSSA sources_inv
Xstopped_out stopped_out_b stopped VDDA VSSA sources_inv wn=0.84 wp=1.68

* RAMP RESET
* Held until the start latch fires, so no leakage builds up on the ramps while the converter waits.
* In sleep the switches open and the ramps float up to VDDA, so no off steering device sees a drain-source voltage.
Xreset start_q sleep_held ramp_reset VDDA VSSA sources_nor2 wn=3.78 wp=7.56 $ nine reset gates, the auto-zero and about 80 fF of drawn wiring; opens ahead of I1
Xreset_twin stop_q sleep_held reset_twin VDDA VSSA sources_nor2 wn=3.78 wp=7.56 $ load twin on the stop latch
Xon1_twin stop_q VDDA on1_twin VDDA VSSA sources_nand2 wn=8 wp=12 $ load twin of on1_b on the stop latch

* I1 STEERING
* The ramp device conducts between the start and stop latch edges and the dump device at every
* other time. Each gate has an NMOS pull-down and an NMOS pull-up, driven by on1 and by on1_d,
* which a pass gate holds in step with the inverter. The pull-up stops near VDDA - Vt, which
* still holds the off device 0.5 V or more below its threshold, and it is fast at the bottom
* of the swing. The gates therefore cross near 0.2 V, where the pair turns over, and s1 stays
* put. Full-swing inverters crossed at mid-supply and left both devices off for 30 to 50 ps at
* each edge at ss_cold.
Xon1_b start_q stopped_b on1_b VDDA VSSA sources_nand2 wn=8 wp=12 $ its edges must settle inside 0.1 ns with about 30 fF of drawn wiring
XTN on1_b VDDA on1_d VSSA sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3 $ always on
XTP on1_b VSSA on1_d VDDA sky130_fd_pr__pfet_01v8 W=6.72 L=0.18 ad=1.95 as=1.95 pd=14.02 ps=14.02
Xon1 on1_b on1 VDDA VSSA sources_inv wn=3.36 wp=6.72
XMRD gate_ramp1 on1 VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the cascode gate at VSSA; sized for 15 to 25 fF of drawn wiring
XMRU VDDA on1_d gate_ramp1 VSSA sky130_fd_pr__nfet_01v8 W=1.4 L=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38 $ a third of the pull-down, so the off edge trails
XMDD gate_dump1 on1_d VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDU VDDA on1 gate_dump1 VSSA sky130_fd_pr__nfet_01v8 W=1.4 L=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38
XMRP gate_ramp1 on1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak: after the edge it takes the off gate to VDDA, so each start finds gate_ramp1 at one level; the NMOS pull-up alone was still creeping 0.4 us after a conversion (1.22 V against 1.43 V), which moved the next window by 15 ps
XMDP gate_dump1 on1_d VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the same for XD1 through the window

* I2 STEERING
* Not timed: a delay of d in I2 moves the crossing by d, which is d/129 at the input.
Xgate_ramp2 stopped awake gate_ramp2 VDDA VSSA sources_nand2
Xgate_dump2 awake gate_ramp2 gate_dump2 VDDA VSSA sources_nand2

* SOURCE UNITS
* Eight identical units. I1 is four in parallel and I2 four in series, so I1/I2 = 16 by geometry.
* The kit's model does not telescope a stack of equal devices: in one well at VDDA the stack
* carries 8% less than a quarter of a unit. With XU6 in a well on its own source and XU8 in a
* well on n6, it carries a quarter within 0.6% at every corner for drains up to 1.2 V.
XU1 s1 source_gate VDDA VDDA sky130_fd_pr__pfet_01v8 W=6 L=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 18 um2 and Vov 0.34 V at 10 uA, for matching
XU2 s1 source_gate VDDA VDDA sky130_fd_pr__pfet_01v8 W=6 L=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU3 s1 source_gate VDDA VDDA sky130_fd_pr__pfet_01v8 W=6 L=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU4 s1 source_gate VDDA VDDA sky130_fd_pr__pfet_01v8 W=6 L=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU5 n5 source_gate VDDA VDDA sky130_fd_pr__pfet_01v8 W=6 L=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU6 n6 source_gate n5 n5 sky130_fd_pr__pfet_01v8 W=6 L=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ well tied to n5
XU7 n7 source_gate n6 VDDA sky130_fd_pr__pfet_01v8 W=6 L=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU8 s2 source_gate n7 n6 sky130_fd_pr__pfet_01v8 W=6 L=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ well tied to n6

* STEERING PAIRS
* The on device has its gate at VSSA and is the cascode. Each pair sits in a well tied to its
* own source node, which keeps |Vt| low enough for 1.62 V. s1 follows ramp1 by the cascode's
* inverse gain, and the current into s1's capacitance is lost to ramp1, so the cascode is long
* enough to hold that near 0.3% (0.15 um lost 1.2% at tt). XR2 runs at XR1's current density,
* so s2 sits near s1 and the two stacks see the same drain level.
XR1 ramp1 gate_ramp1 s1 s1 sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ s1 moves 3 to 5% of ramp1; 100 mV left to the units at ss_cold
XD1 dump1_node gate_dump1 s1 s1 sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XR1, so s1 stays put
XR2 ramp2 gate_ramp2 s2 s2 sky130_fd_pr__pfet_01v8 W=0.42 L=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ W/L a sixteenth of XR1's, so s2 sits at s1
XD2 dump2_node gate_dump2 s2 s2 sky130_fd_pr__pfet_01v8 W=0.42 L=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* DUMP SWITCHES
* Open in sleep, so the dump nodes float up with the ramps and the off pairs leak nothing.
XW1 dump1_node awake VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 40 uA at 30 mV
XW2 dump2_node awake VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* RAMP2 REPLICAS
* Eight off copies of XR1's drain on ramp2, so ramp2 carries eight times ramp1's steering junction.
XP1 ramp2 VDDA s2 s2 sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 ramp2 VDDA s2 s2 sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3 ramp2 VDDA s2 s2 sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP4 ramp2 VDDA s2 s2 sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP5 ramp2 VDDA s2 s2 sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP6 ramp2 VDDA s2 s2 sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP7 ramp2 VDDA s2 s2 sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP8 ramp2 VDDA s2 s2 sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends sources
