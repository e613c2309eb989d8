* Strix first integrator

.include strix_ota1.spice
.include strix_icmfb.spice
.include strix_clamp.spice

* The core is the drawn block, and its wire loads come from extraction. Besides its signal ports it brings out the break point of
* every loop that closes inside it: C1's driven plates, the clamp's source terminals, the
* input common-mode loop's connection to the virtual grounds, both ends of OTA1's two
* common-mode nets and the clamp's knee loop. strix_int1 ties them.
.subckt strix_int1_core vdd vss vgp vgn v1p v1n rst vmid nbias ncas pbias pcas
+ c1_outp c1_outn clamp_p clamp_n icmfb_p icmfb_n cmfb1_top cmfb1_gate target target_gate
+ knee_error knee_gate knee_ref

* ota
xota vdd vss vgp vgn v1p v1n vmid nbias ncas pbias pcas cmfb1_top cmfb1_gate target target_gate strix_ota1

* integrating capacitors
XC1P vgp c1_outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=15 mult=15 $ 15 units of 1.8 pF, 27 pF
XC1N vgn c1_outp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=15 mult=15 $ matched to XC1P

* differential input capacitor
* Slows the input difference under a current step while the output stage turns on; the
* ota's nulling resistors are set for the load it adds.
XCDP vgp vgn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=9 mult=9 $ 18 units of 1.8 pF in all, 32.4 pF, sized with the output stage for the DAC edge and the step
XCDN vgn vgp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=9 mult=9 $ plates swapped, so both virtual grounds see nine bottom plates

* input common-mode loop
xicmfb vdd vss icmfb_p icmfb_n vmid nbias ncas pbias pcas strix_icmfb

* saturation clamp
xclamp vdd vss clamp_p clamp_n vgp vgn knee_ref nbias ncas pbias pcas knee_error knee_gate strix_clamp

* reset switches
XMRI rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
XMRIP rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nmos width
XSNP vgp rst v1n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt and W=2 for a few kOhm at ss, since DAC1 keeps steering during reset
XSPP vgp rst_b v1n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ helps when vmid is high
XSNN vgn rst v1p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XSNP
XSPN vgn rst_b v1p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XSPP

.ends strix_int1_core

.subckt strix_int1 vdd vss vgp vgn v1p v1n rst vmid nbias ncas pbias pcas knee_ref
xcore vdd vss vgp vgn v1p v1n rst vmid nbias ncas pbias pcas
+ v1p v1n v1p v1n vgp vgn cmfb1_top cmfb1_top target target
+ knee_error knee_error knee_ref strix_int1_core

* estimated wires to the input pins and the second integrator
Cw_vgp vgp vss 20f
Cw_vgn vgn vss 20f
Cw_v1p v1p vss 20f
Cw_v1n v1n vss 20f
.ends strix_int1
