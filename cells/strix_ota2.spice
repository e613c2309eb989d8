* Strix second OTA

.subckt strix_ota2 vdd vss inp inn outp outn vmid nbias ncas pbias pcas

* degenerated input pair
XM1 fold_n inp source_p vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 m=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2 uA, gm/ID 25, wide for a low VGS so the low side stays clear of its tail at ss
XM2 fold_p inn source_n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 m=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to XM1
XR1 source_p source_n vss sky130_fd_pr__res_high_po w=0.35 l=530 $ about 0.53 MOhm, sets Gm near 1.6 uS

* tail sinks
XM3 source_p nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 units, above the 0.8 uA peak signal current
XM4 source_n nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 units

* folding sources
XM5 fold_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 6 units, 1 uA left for the branch
XM6 fold_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 6 units

* pmos cascodes
XM7 outp pcas fold_p vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 unit cascodes
XM8 outn pcas fold_n vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 unit cascodes

* nmos cascodes
XM9 outp ncas sink_p vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 unit cascodes
XM10 outn ncas sink_n vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 unit cascodes

* branch sinks
XM11 sink_p cmfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the cmfb diode
XM12 sink_n cmfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the cmfb diode

* common-mode sense
* Two triode devices driven by both outputs carry a current set by (outp + outn) / 2 alone,
* as long as both stay in triode. The sense sits off the outputs, so the output nodes
* keep the impedance of the cascodes.
XM13 sense_top sense_top vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit-size diode
XM14 sense_top ncmfb sense vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the replica cascode, L=4 so its drain voltage barely matters
XM15 sense outp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ triode, about 45 mV across it
XM16 sense outn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to XM15

* cmfb mirror
XM17 cmfb sense_top vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 with XM13
XM18 cmfb ncas cmfb_mid vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascoded diode, drain matched to the branch sinks
XM19 cmfb_mid cmfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit diode

* common-mode replica
* Half of one output branch with its sense gates at vmid. The diode sets ncmfb so that
* the replica's triode pair carries half of what a branch sink must take after the tail
* and the DAC2 load; the sense pair carries the same when the outputs sit at vmid.
XM20 replica_fold pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of XM5
XM21 replica_fold vmid replica_source vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half of XM1 at vmid
XM22 replica_source nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of a tail
XM23 ncmfb pcas replica_fold vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of XM7
XM24 dac_gate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source, as in the bias block's DAC2 branch
XM25 dac_gate dac_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three units, as the ndac2 diode
XM26 dac_drain dac_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one DAC2 unit, half of a branch's share of DAC2
XM30 ncmfb ncas dac_drain vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit cascode, as in the DAC cell
XM27 ncmfb ncmfb sense_replica vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica cascode, gate and drain give ncmfb
XM28 sense_replica vmid vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to XM15
XM29 sense_replica vmid vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to XM16

* estimated wire loads
Cw_source_p source_p vss 3f
Cw_source_n source_n vss 3f
Cw_fold_p fold_p vss 2f
Cw_fold_n fold_n vss 2f
Cw_sink_p sink_p vss 2f
Cw_sink_n sink_n vss 2f
Cw_sense sense vss 2f
Cw_sense_top sense_top vss 2f
Cw_cmfb cmfb vss 3f
Cw_cmfb_mid cmfb_mid vss 1f
Cw_ncmfb ncmfb vss 2f
Cw_replica_fold replica_fold vss 2f
Cw_replica_source replica_source vss 2f
Cw_dac_gate dac_gate vss 2f
Cw_dac_drain dac_drain vss 1f

.ends strix_ota2
