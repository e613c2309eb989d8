* Strix first DAC cell

.subckt strix_dac1 vdd vss q qb outp outn nb ncas

* degenerated unit sink
* The resistor sets the current, so the sink's flicker noise reaches the output divided
* by the resistor's drop and not by the sink's own overdrive.
XRS source vss vss sky130_fd_pr__res_high_po w=0.35 l=440 $ about 0.22 V at 0.5 uA
XMS tail nb source vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 48 um2 for low flicker noise, weak inversion keeps vdsat small
XMC common ncas tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt lifts the tail above the resistor and the sink's vdsat

* steering pair
XMP outp gate_p common vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, least charge on the outputs
XMN outn gate_n common vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, least charge on the outputs

* switch drivers
* Each driver rises fast and falls slowly, so the two switch gates cross high and
* the cascode drain is never left without a path.
XDPP gate_p qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ strong pull-up
XDPN gate_p qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-down, L=1 delays the fall
XDNP gate_n q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ strong pull-up
XDNN gate_n q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-down, L=1 delays the fall

* estimated wire loads
Cw_source source vss 2f
Cw_tail tail vss 2f
Cw_common common vss 2f
Cw_gate_p gate_p vss 1f
Cw_gate_n gate_n vss 1f

.ends strix_dac1
