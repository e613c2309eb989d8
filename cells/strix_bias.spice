* Strix bias generator

.subckt strix_bias vdd vss vmid nbias ncas pbias pcas ndac2 knee_ref

* constant-gm core
* Four repeated units throughout keep every mirror's ratio and halve the core's mismatch, which
* the clamp's knee carries.
XMN1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four unit sinks, their own diode sets nbias
XMN2 pbias nbias core_source vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ K = 4 against MN1
XRCORE1 core_source vss vss sky130_fd_pr__res_high_po w=0.35 l=115 $ four of about 115 kOhm in parallel, 0.5 uA a unit at tt
XRCORE2 core_source vss vss sky130_fd_pr__res_high_po w=0.35 l=115
XRCORE3 core_source vss vss sky130_fd_pr__res_high_po w=0.35 l=115
XRCORE4 core_source vss vss sky130_fd_pr__res_high_po w=0.35 l=115
XMP1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four unit sources, their own diode sets pbias
XMP2 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four unit sources into MN1

* start-up
* The pull-up is on only while nbias is low; once the core runs MS3 holds start low and the
* branch draws the pull-up's weak-inversion current.
XMS1 pbias start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ kick, pulls pbias low
XMS2 pull_mid nbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, longest binned L
XMS4 start nbias pull_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ in series with MS2, about 25 nA at tt
XMS3 start nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense, far stronger than MS2 at nbias

* ncas replica
XMPNC ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source
XMNC ncas ncas ncas_source vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of the unit cascode
XRNC ncas_source vss vss sky130_fd_pr__res_high_po w=0.35 l=500 $ 0.25 V at the unit current, tracks the core resistor

* pcas replica
XRPC vdd pcas_source vss sky130_fd_pr__res_high_po w=0.35 l=500 $ 0.25 V at the unit current
XMPC pcas pcas pcas_source vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of the unit cascode
XMNPC pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink

* dac2 unit
XMPD ndac2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source
XMND ndac2 ndac2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three units, so a unit sink carries a third of the unit source

* vmid divider
XMV1 vmid vmid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ each in its own well, so the tap sits at VDD/2
XMV2 vss vss vmid vmid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L keeps the string near 0.1 uA at tt

* knee reference divider
* The clamp's knee chain hangs from this tap, so the fixed part of the knee's margin beyond the
* swing limit is VDD/6 and follows the supply, smallest where recovery is slowest.
XMK1 knee_upper knee_upper vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 m=4 mult=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ three equal diodes, each in its own well, so the tap sits at VDD/3
XMK2 knee_ref knee_ref knee_upper knee_upper sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 m=4 mult=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to XMK1, four units each for a 2 mV tap error
XMK3 vss vss knee_ref knee_ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 m=4 mult=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to XMK1

* estimated wire loads
Cw_start start vss 1f
Cw_pull_mid pull_mid vss 1f
Cw_core_source core_source vss 2f
Cw_ncas_source ncas_source vss 2f
Cw_pcas_source pcas_source vss 2f
Cw_knee_upper knee_upper vss 1f

.ends strix_bias
