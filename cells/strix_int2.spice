* Strix second integrator

.subckt strix_int2 vdd vss v1p v1n v2p v2n rst vmid nbias ncas pbias pcas

* gm stage
x_ota2 vdd vss v1p v1n v2p v2n vmid nbias ncas pbias pcas strix_ota2

* integrating capacitors
XC2P v2p vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 m=4 mult=4 $ 4 units of 1.25 pF, 5 pF
XC2N v2n vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 m=4 mult=4 $ matched to XC2P

* output limiter
x_limiter vdd vss v2p v2n vmid pbias limiter_knee limiter_knee strix_limiter

* reset switch
* The switch shorts v2p to v2n and leaves the common mode to the OTA's own cmfb.
XMI1 rst_bar rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
XMI2 rst_bar rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
XMS1 v2p rst v2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, regular threshold for low leakage at 100 C
XMS2 v2p rst_bar v2n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, closes the gap near vmid

* estimated wire loads
Cw_rst_bar rst_bar vss 1f

.ends strix_int2
