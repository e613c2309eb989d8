* Strix bias generator

.subckt strix_bias vdd vss vmid nbias ncas pbias pcas ndac2

* constant-gm core
XMN1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink, its own diode sets nbias
XMN2 pbias nbias core_source vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ K = 4 against MN1
XRCORE core_source vss vss sky130_fd_pr__res_high_po w=0.35 l=115 $ about 115 kOhm, sets 0.5 uA at tt
XMP1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source, its own diode sets pbias
XMP2 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source into MN1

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

* estimated wire loads
Cw_start start vss 1f
Cw_pull_mid pull_mid vss 1f
Cw_core_source core_source vss 2f
Cw_ncas_source ncas_source vss 2f
Cw_pcas_source pcas_source vss 2f

.ends strix_bias
