* Strix first OTA

* Both ends of the two common-mode feedback nets are ports, so the loop benches can break
* them; the level above ties cmfb1_top to cmfb1_gate and target to target_gate.
.subckt strix_ota1 vdd vss inp inn outp outn vmid nbias ncas pbias pcas cmfb1_top cmfb1_gate target target_gate

* input pair
XM1 top_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=6.4 l=2 m=4 mult=4 ad=1.86 as=1.86 pd=13.38 ps=13.38 $ 3 uA, gm/ID 22, 51 um2 holds the offset near 1 mV rms
XM2 top_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6.4 l=2 m=4 mult=4 ad=1.86 as=1.86 pd=13.38 ps=13.38 $ matched to XM1

* tail sink
XM3 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 12 units, 6 uA

* folding sources
* The first-stage cmfb sets these sources, so they can starve a branch whose pair is off;
* with fixed sources the integrator could latch with both inputs low. They drive the output
* gates without a cascode: the lvt output pmos keeps only about 0.28 V of VSG at ff and 100 C,
* which holds one saturated device but not two.
XM4 top_p cmfb1_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 units, 4 uA, leaves 1 uA for the branch
XM5 top_n cmfb1_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 units

* class-ab control
XM8 top_p float_n bottom_p vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.5 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ 0.5 uA, gm/ID 22
XM9 bottom_p float_p top_p vdd sky130_fd_pr__pfet_01v8_lvt w=2.1 l=0.5 ad=0.61 as=0.61 pd=4.78 ps=4.78 $ 0.5 uA, gm/ID 15
XM10 top_n float_n bottom_n vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.5 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ matched to XM8
XM11 bottom_n float_p top_n vdd sky130_fd_pr__pfet_01v8_lvt w=2.1 l=0.5 ad=0.61 as=0.61 pd=4.78 ps=4.78 $ matched to XM9

* nmos cascodes
XM12 bottom_p ncas sink_p vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 unit cascodes
XM13 bottom_n ncas sink_n vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 unit cascodes

* branch sinks
XM14 sink_p nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 units, 1 uA
XM15 sink_n nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 units

* output stage
XM18 outp top_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.72 l=0.5 m=9 mult=9 ad=0.21 as=0.21 pd=2.02 ps=2.02 $ 4.5 uA design, about 6 uA idle at tt, sized for the hold under a step; weak inversion keeps the gate swing small
XM19 outp bottom_p vss vss sky130_fd_pr__nfet_01v8 w=0.72 l=0.5 m=18 mult=18 ad=0.21 as=0.21 pd=2.02 ps=2.02 $ 4.5 uA design, gm/ID 21
XM20 outn top_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.72 l=0.5 m=9 mult=9 ad=0.21 as=0.21 pd=2.02 ps=2.02 $ matched to XM18
XM21 outn bottom_n vss vss sky130_fd_pr__nfet_01v8 w=0.72 l=0.5 m=18 mult=18 ad=0.21 as=0.21 pd=2.02 ps=2.02 $ matched to XM19

* miller compensation
XC1 miller_top_p outp sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF, half of Cc, sized on the extracted core's loads
XC2 miller_bottom_p outp sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF
XC3 miller_top_n outn sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF
XC4 miller_bottom_n outn sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF
XR1 miller_top_p top_p vss sky130_fd_pr__res_high_po w=0.5 l=300 $ about 0.2 MOhm, zero near the output pole with the input capacitor
XR2 miller_bottom_p bottom_p vss sky130_fd_pr__res_high_po w=0.5 l=300 $ about 0.2 MOhm
XR3 miller_top_n top_n vss sky130_fd_pr__res_high_po w=0.5 l=300 $ about 0.2 MOhm
XR4 miller_bottom_n bottom_n vss sky130_fd_pr__res_high_po w=0.5 l=300 $ about 0.2 MOhm

* class-ab bias
* Each stack repeats an output device at a ninth of its width over a control device,
* so the translinear loop sets the output stage's idle current.
XM22 replica_top replica_top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.72 l=0.5 ad=0.21 as=0.21 pd=2.02 ps=2.02 $ XM18 at 1/9
XM23 float_p float_p replica_top vdd sky130_fd_pr__pfet_01v8_lvt w=2.1 l=0.5 ad=0.61 as=0.61 pd=4.78 ps=4.78 $ replica of XM9
XM24 float_p nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink
XM25 replica_bottom replica_bottom vss vss sky130_fd_pr__nfet_01v8 w=0.72 l=0.5 m=2 mult=2 ad=0.21 as=0.21 pd=2.02 ps=2.02 $ XM19 at 1/9
XM26 float_n float_n replica_bottom vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.5 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ replica of XM8
XM27 float_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source

* first-stage cmfb
* Holds the output gates' common mode at target, which the output cmfb moves.
XM28 cmfb1_tail_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source
XM29 cmfb1_sense bottom_p cmfb1_tail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 uA, lvt and W/L=0.5 leave XM28 room at 1.62 V with low R; W=2 cost the first-stage loop its margin at ss
XM30 cmfb1_dump target_gate cmfb1_tail_p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XM29
XM31 cmfb1_tail_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source
XM32 cmfb1_sense bottom_n cmfb1_tail_n vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XM29
XM33 cmfb1_dump target_gate cmfb1_tail_n vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XM29
XM34 cmfb1_sense cmfb1_sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 units, 0.5 uA at balance; two units halve the mirror error that target must absorb
XM35 cmfb1_dump cmfb1_dump vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the drain voltage of XM34
XM16 cmfb1_top cmfb1_sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XM34, 1:1
XM17 cmfb1_top cmfb1_top vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit diode, 1:8 into XM4 and XM5

* output common-mode sense
* Resistors, not the sense pairs' gates, take the outputs' mean, so the loop holds with one
* output at the clamp and the other 0.55 V above vmid. The capacitors across them keep the
* sense flat past the corner that the resistors make with the gates.
XR9 outp output_cm vss sky130_fd_pr__res_high_po w=0.35 l=2150 $ about 2 MOhm, 0.25 uA at full clamp
XR10 outn output_cm vss sky130_fd_pr__res_high_po w=0.35 l=2150 $ matched to XR9
XC5 outp output_cm sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.5 pF, several times the sense node's own load
XC6 outn output_cm sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ matched to XC5

* output cmfb
* One pair compares the output mean with vmid. Target takes the vmid half's current less a
* fixed sink of half the tail, so only the pair's difference current leaves target, through
* XM45 into a replica of the output nmos (two fingers of XM19) that a fixed source biases, so
* target follows those gates over corners. The loop's gain is that difference current times
* XM45's resistance and the diode's, so it does not hang on what current mismatch leaves in a
* diode. A high output common mode raises target.
XM36 cmfb2_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source, 0.5 uA
XM37 cmfb2_dump output_cm cmfb2_tail vdd sky130_fd_pr__pfet_01v8_lvt w=2.7 l=1 ad=0.78 as=0.78 pd=5.98 ps=5.98 $ 0.25 uA, gm/ID 16
XM38 target vmid cmfb2_tail vdd sky130_fd_pr__pfet_01v8_lvt w=2.7 l=1 ad=0.78 as=0.78 pd=5.98 ps=5.98 $ matched to XM37
XM43 cmfb2_dump cmfb2_dump vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds XM37's drain where XM38's sits
XM44 target nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 uA, half the tail, so target carries only the pair's difference
XM45 target vdd target_diode vss sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ in triode, L/W = 14, most of target's resistance
XM46 target_diode pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source, 0.5 uA into the diode
XM42 target_diode target_diode vss vss sky130_fd_pr__nfet_01v8 w=0.72 l=0.5 m=2 mult=2 ad=0.21 as=0.21 pd=2.02 ps=2.02 $ two fingers of XM19 at 0.25 uA each, so target tracks the output nmos gates over corners

.ends strix_ota1
