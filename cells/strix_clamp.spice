* Strix saturation clamp

* The knee loop's break point (the error amplifier's output and the knee sink's gate) is a
* pair of ports, so a bench can open it; the level above ties knee_error to knee_gate.
.subckt strix_clamp vdd vss v1p v1n vgp vgn knee_ref nbias ncas pbias pcas knee_error knee_gate

* v1n side: Mb sinks from vgp, Ma feeds the mirror into vgn
XMAN drain_n clamp_gate v1n vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one unit, W/L=8 keeps 0.5 uA near weak inversion
XMBN vgp clamp_gate v1n vss sky130_fd_pr__nfet_01v8 w=16 l=2 m=8 mult=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ k = 8 units
XPDN drain_n drain_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror input, regular Vth so the output leaks nothing at zero gate drive
XPON vgn drain_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror 1:k

* v1p side
XMAP drain_p clamp_gate v1p vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one unit
XMBP vgn clamp_gate v1p vss sky130_fd_pr__nfet_01v8 w=16 l=2 m=8 mult=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ k = 8 units
XPDP drain_p drain_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror input
XPOP vgp drain_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror 1:k

* replica diode
XPRE clamp_gate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 0.04 uA knee current
XMRE clamp_gate clamp_gate knee vss sky130_fd_pr__nfet_01v8 w=16 l=2 m=15 mult=15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 15 units, so a unit sees a fifteenth of the knee current
XCG clamp_gate vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ holds the clamp gate against the outputs' swing

* knee reference
* The knee sits below knee_ref (VDD/3, from the bias generator) by the core's current times a
* matched poly resistor. That PTAT part sets the clamp's decades above the swing limit and the
* supply-ratiometric part the fixed margin, so the leak at the limit holds from 0 to 100 C. The
* short chain carries the core's mismatch at about two times its VGS error.
XPKN1 top pbias stack1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four unit sources in series, 0.125 uA
XPKN2 stack1 pbias stack2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ full-size units match the core's mirror
XPKN3 stack2 pbias stack3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPKN4 stack3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRK1 top r1 vss sky130_fd_pr__res_high_po w=0.35 l=367 $ 2 x 0.37 MOhm, about 90 mV at 0 C
XRK2 r1 knee vss sky130_fd_pr__res_high_po w=0.35 l=367
XMKS knee knee_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks the knee node, gate from the error amplifier

* error amplifier, holds top at knee_ref
XPT tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 0.04 uA tail
XPA sense top tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt pair leaves the tail room at 1.62 V, 16 um2 for offset
XPB knee_error knee_ref tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XPA
XNA sense sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, 8 um2 for offset
XNB knee_error sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
* The knee and top nodes are fed by current sources, so they make a second low pole; the
* resistor puts a zero near 110 kHz under the loop's crossover.
XRZ knee_error knee_zero vss sky130_fd_pr__res_high_po w=0.35 l=860 $ about 0.8 MOhm, zero at 1/(2 pi R XCE)
XCE knee_zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ dominant pole of the reference loop, 1.8 pF

.ends strix_clamp
