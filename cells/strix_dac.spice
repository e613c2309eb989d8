* Strix NRZ DAC cell

.subckt strix_dac vdd vss q qb outp outn nb ncas

* unit sink
XMS tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the unit device itself, so nb sets the current
XMC common ncas tail vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit cascode at ncas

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
Cw_tail tail vss 1f
Cw_common common vss 2f
Cw_gate_p gate_p vss 1f
Cw_gate_n gate_n vss 1f

.ends strix_dac
