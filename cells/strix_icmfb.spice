* Strix input common-mode loop

.subckt strix_icmfb vdd vss vgp vgn vmid nbias ncas pbias pcas

* sense pair
XSP sense vgp common vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.05 uA in weak inversion for loop gain, lvt keeps the tail above 0.15 V
XSN sense vgn common vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XSP
XSR vdd vmid common vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8:2 against the inputs, takes 0.4 uA so the sense side's small current swings more
XST common nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA unit tail

* current mirror to the sinks
XPD sense sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=3 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ lvt leaves the pair its drain room at 1.62 V, L=1 keeps the sense pole high
XPM control sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=16 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 3:16 centres the static error between ss and ff
XND control control vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:7.5, its 0.8 uA keeps the gate pole above the loop's unity gain

* input sinks
XKP sink_p control vss vss sky130_fd_pr__nfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 300 um2 at gm/ID near 7 for low noise
XKN sink_n control vss vss sky130_fd_pr__nfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 300 um2 at gm/ID near 7 for low noise
XCP vgp cascode sink_p vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ gm/ID 20 at 6 uA, little headroom
XCN vgn cascode sink_n vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ gm/ID 20 at 6 uA, little headroom

* cascode bias
XPC cascode pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 0.04 uA
XNC1 cascode cascode stack vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two diodes put the sinks' drains near 0.5 V
XNC2 stack stack vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lower diode

* estimated wire loads
Cw_common common vss 1f
Cw_sense sense vss 1f
Cw_control control vss 10f
Cw_sink_p sink_p vss 2f
Cw_sink_n sink_n vss 2f
Cw_cascode cascode vss 5f
Cw_stack stack vss 1f

.ends strix_icmfb
