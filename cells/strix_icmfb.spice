* Strix input common-mode loop

.subckt strix_icmfb vdd vss vgp vgn vmid nbias ncas pbias pcas

* sense pair
XSP sense vgp common vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.05 uA in weak inversion for loop gain, lvt keeps the tail above 0.15 V
XSN sense vgn common vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XSP
XSR vdd vmid common vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8:2 against the inputs, takes 0.4 uA so the sense side's small current swings more
XST common nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA unit tail

* current mirror to the sinks
XPD sense sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=3 mult=3 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ lvt leaves the pair its drain room at 1.62 V, L=1 keeps the sense pole high
XPM control sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=36 mult=36 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 3:36 with the 1:4 below centres the static error between ss and ff
XND control control control_source vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one sink finger, 1:4
XRND control_source vss vss sky130_fd_pr__res_high_po w=1 l=800 $ four times a sink resistor, so the diode runs at the sinks' density and drop

* input sinks
* The resistors set the sink current, so the sinks' flicker noise reaches the inputs divided
* by the resistors' 0.45 V. With no cascode the drains sit at the virtual grounds, which
* leaves room for that drop at 1.62 V.
XKP vgp control sink_p vss sky130_fd_pr__nfet_01v8 w=10 l=8 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 320 um2 for low flicker noise
XKN vgn control sink_n vss sky130_fd_pr__nfet_01v8 w=10 l=8 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to XKP
XRKP sink_p vss vss sky130_fd_pr__res_high_po w=1 l=200 $ about 65 kOhm, 0.39 V at 6 uA (tt)
XRKN sink_n vss vss sky130_fd_pr__res_high_po w=1 l=200 $ matched to XRKP

.ends strix_icmfb
