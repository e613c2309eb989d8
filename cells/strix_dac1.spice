* Strix first DAC

* unit cell
.subckt strix_dac1_unit vdd vss q qb outp outn nb ncas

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

.ends strix_dac1_unit

* The whole DAC, drawn as one block: eight units of 0.5 uA mirrored from iref, in two halves
* of four, each half steered by its own bit pair. strix_top ties both pairs to q and qb.
.subckt strix_dac1 vdd vss iref ncas q_a qb_a q_b qb_b outp outn

* reference mirror
* Two copies of the unit's degenerated sink and cascode, so that one copy carries half
* of iref at the unit's current density and drop.
XMRC iref ncas reference_drain vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two unit cascodes, so the diode's drain sits where a unit's sink does
XMR reference_drain iref reference_foot vss sky130_fd_pr__nfet_01v8 w=12 l=4 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ two unit sinks
XRR1 reference_foot vss vss sky130_fd_pr__res_high_po w=0.35 l=440 $ unit resistor
XRR2 reference_foot vss vss sky130_fd_pr__res_high_po w=0.35 l=440 $ unit resistor
XRREF iref nbias_ref vss sky130_fd_pr__res_high_po w=1 l=10 $ small, so its thermal noise on the gate line stays well below the diode's

* first half
x_unit_0 vdd vss q_a qb_a outp outn nbias_ref ncas strix_dac1_unit
x_unit_1 vdd vss q_a qb_a outp outn nbias_ref ncas strix_dac1_unit
x_unit_2 vdd vss q_a qb_a outp outn nbias_ref ncas strix_dac1_unit
x_unit_3 vdd vss q_a qb_a outp outn nbias_ref ncas strix_dac1_unit

* second half
x_unit_4 vdd vss q_b qb_b outp outn nbias_ref ncas strix_dac1_unit
x_unit_5 vdd vss q_b qb_b outp outn nbias_ref ncas strix_dac1_unit
x_unit_6 vdd vss q_b qb_b outp outn nbias_ref ncas strix_dac1_unit
x_unit_7 vdd vss q_b qb_b outp outn nbias_ref ncas strix_dac1_unit

.ends strix_dac1
