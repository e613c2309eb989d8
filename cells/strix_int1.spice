* Strix first integrator

.subckt strix_int1 vdd vss vgp vgn v1p v1n rst vmid nbias ncas pbias pcas

* ota
xota vdd vss vgp vgn v1p v1n vmid nbias ncas pbias pcas strix_ota1

* integrating capacitors
XC1P vgp v1n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=15 $ 15 units of 1.8 pF, 27 pF
XC1N vgn v1p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=15 $ matched to XC1P

* differential input capacitor
* Slows the input difference under a current step while the output stage turns on; the
* ota's nulling resistors are set for the load it adds.
XCD vgp vgn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6 $ 6 units of 1.8 pF, 10.8 pF

* input common-mode loop
xicmfb vdd vss vgp vgn vmid nbias ncas pbias pcas strix_icmfb

* saturation clamp
xclamp vdd vss v1p v1n vgp vgn vmid nbias ncas pbias pcas strix_clamp

* reset switches
XMRI rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
XMRIP rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nmos width
XSNP vgp rst v1n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt and W=2 for a few kOhm at ss, since DAC1 keeps steering during reset
XSPP vgp rst_b v1n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ helps when vmid is high
XSNN vgn rst v1p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XSNP
XSPN vgn rst_b v1p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XSPP

* estimated wire loads
Cw_vgp vgp vss 20f
Cw_vgn vgn vss 20f
Cw_v1p v1p vss 20f
Cw_v1n v1n vss 20f
Cw_rst_b rst_b vss 2f

.ends strix_int1
