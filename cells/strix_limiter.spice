* Strix second integrator limiter

* The knee loop's break point is a pair of ports, as in the clamp; the level above ties them.
.subckt strix_limiter vdd vss v2p v2n vmid pbias knee_error knee_gate

* source-coupled pair
* Each device passes current from the high output to the low one, so the limiter adds no
* common-mode current for OTA2's common-mode loop to absorb.
XLN v2p limit_gate v2n vss sky130_fd_pr__nfet_01v8 w=16 l=2 m=8 mult=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8 units, conducts when v2n falls below the knee
XLP v2n limit_gate v2p vss sky130_fd_pr__nfet_01v8 w=16 l=2 m=8 mult=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to XLN

* replica diode
XPRE limit_gate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 0.04 uA knee current
XMRE limit_gate limit_gate knee vss sky130_fd_pr__nfet_01v8 w=16 l=2 m=15 mult=15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 15 units, a unit sees a fifteenth of the knee current
XCG limit_gate vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ holds the gate against the outputs' swing

* knee reference
* The string hangs from VDD, so the knee sits 0.375 VDD below vmid, flat over temperature:
* beyond ff's normal swing when cold, with room for XMKS at 1.62 V when hot.
XRS1 vdd s1 vss sky130_fd_pr__res_high_po w=0.35 l=367 $ 8 x 0.37 MOhm from VDD, about 0.3 uA
XRS2 s1 s2 vss sky130_fd_pr__res_high_po w=0.35 l=367
XRS3 s2 s3 vss sky130_fd_pr__res_high_po w=0.35 l=367
XRS4 s3 s4 vss sky130_fd_pr__res_high_po w=0.35 l=367
XRS5 s4 s5 vss sky130_fd_pr__res_high_po w=0.35 l=367
XRS6 s5 s6 vss sky130_fd_pr__res_high_po w=0.35 l=367
XRS7 s6 s7 vss sky130_fd_pr__res_high_po w=0.35 l=367
XRS8 s7 top vss sky130_fd_pr__res_high_po w=0.35 l=367
XRK1 top r1 vss sky130_fd_pr__res_high_po w=0.35 l=367 $ 6 of the same segments, drop 6/8 of VDD - vmid
XRK2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=367
XRK3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=367
XRK4 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=367
XRK5 r4 r5 vss sky130_fd_pr__res_high_po w=0.35 l=367
XRK6 r5 knee vss sky130_fd_pr__res_high_po w=0.35 l=367
XMKS knee knee_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks the knee node, gate from the error amplifier

* error amplifier, holds top at vmid
XPT tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 0.04 uA tail
XPA sense top tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt pair leaves the tail room at 1.62 V
XPB knee_error vmid tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XPA
XNA sense sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XNB knee_error sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XRZ knee_error knee_zero vss sky130_fd_pr__res_high_po w=0.35 l=860 $ zero under the loop's crossover, as in the clamp
XCE knee_zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ dominant pole, 1.8 pF

* estimated wire loads
Cw_limit_gate limit_gate vss 5f
Cw_knee knee vss 2f
Cw_top top vss 2f
Cw_tail tail vss 1f
Cw_sense sense vss 1f
Cw_knee_error knee_error vss 1f
Cw_knee_zero knee_zero vss 1f

.ends strix_limiter
