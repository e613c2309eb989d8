* Strix overload release

.subckt strix_overload vdd vss clk v1p v1n knee_ref q qb rst q_dac qb_dac rst2

* first-state detectors
* A detector sets once one output of the first integrator falls below knee_ref (VDD/3),
* so |v1p - v1n| beyond VDD/3: 3.7 to 4.5 units, clear of the 3 units of normal operation.
x_high vdd vss clk knee_ref v1n high high_bar strix_comp
x_low vdd vss clk knee_ref v1p low low_bar strix_comp
XCK knee_ref vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF takes the detectors' kickback off the divider tap

* forced bit
* q_dac = (q | high) & ~low and qb_dac = (qb | low) & ~high, each through two nor gates,
* so both DAC inputs keep the latch's timing.
XPA1 set_upper q vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pull-up, four times the nmos for mobility and stacking
XPA2 set_n high set_upper vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pull-up
XNA1 set_n q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the latch's own output strength
XNA2 set_n high vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XNA1
XPB1 q_upper set_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the DACs' drivers as the latch did
XPB2 q_dac low q_upper vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pull-up
XNB1 q_dac set_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XNA1
XNB2 q_dac low vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XNA1
XPC1 reset_upper qb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror of XPA1
XPC2 reset_n low reset_upper vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror of XPA2
XNC1 reset_n qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XNA1
XNC2 reset_n low vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XNA2
XPD1 qb_upper reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror of XPB1
XPD2 qb_dac high qb_upper vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror of XPB2
XND1 qb_dac reset_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XNB1
XND2 qb_dac high vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XNB2

* second integrator's reset
* rst2 = rst | high | low: the second integrator is reset while the first is overloaded.
XPE1 hold_upper rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ three in series, a slow edge is harmless here
XPE2 hold_middle high hold_upper vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ series pull-up
XPE3 hold_bar low hold_middle vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ series pull-up
XNE1 hold_bar rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XNE2 hold_bar high vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XNE3 hold_bar low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XPF rst2 hold_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
XNF rst2 hold_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter

* estimated wire loads
Cw_set_n set_n vss 1f
Cw_reset_n reset_n vss 1f
Cw_set_upper set_upper vss 1f
Cw_reset_upper reset_upper vss 1f
Cw_q_upper q_upper vss 1f
Cw_qb_upper qb_upper vss 1f
Cw_high high vss 2f
Cw_low low vss 2f
Cw_hold_bar hold_bar vss 1f
Cw_hold_upper hold_upper vss 1f
Cw_hold_middle hold_middle vss 1f

.ends strix_overload
