* Strix second OTA

.subckt strix_ota2 vdd vss inp inn outp outn vmid nbias ncas pbias pcas

* degenerated input pair
XM1 fold_n inp source_p vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 m=8 mult=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2 uA, gm/ID 25, wide for a low VGS so the low side stays clear of its tail at ss
XM2 fold_p inn source_n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 m=8 mult=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to XM1
XR1 source_p source_n vss sky130_fd_pr__res_high_po w=0.35 l=530 $ about 0.53 MOhm, sets Gm near 1.6 uS

* tail sinks
XM3 source_p nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 units, above the 0.8 uA peak signal current
XM4 source_n nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 units

* folding sources
XM5 fold_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 6 units, 1 uA left for the branch
XM6 fold_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 6 units

* pmos cascodes
XM7 outp pcas fold_p vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 unit cascodes
XM8 outn pcas fold_n vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 unit cascodes

* nmos cascodes
XM9 outp ncas sink_p vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 unit cascodes
XM10 outn ncas sink_n vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 unit cascodes

* branch sinks
XM11 sink_p cmfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the cmfb diode
XM12 sink_n cmfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the cmfb diode

* common-mode sense
* Each output drives an nmos and a pmos follower, degenerated against a shared vmid device.
* The nmos side carries (x - vmid + 0.2 V) / R and shuts off 0.2 V below vmid, and the pmos
* side is its mirror image, so their difference stays odd in x - vmid over the whole swing.
* A differential swing then leaves the common mode at vmid, with half the rest gain. The
* bodies are tied to the sources (the nmos in deep n-well) because the two body effects differ.
XM31 nsum outp nsource_p nsource_p sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower of outp, 0.125 uA at rest, narrow so its source sits low under nsum
XM33 nsum outn nsource_n nsource_n sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XM31
XM32 vdd vmid nref nref sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four times XM31 for its four times the current
XR2 nsource_p nref vss sky130_fd_pr__res_high_po w=0.35 l=1610 $ about 1.6 MOhm, a quarter unit across it is the 0.2 V
XR3 nsource_n nref vss sky130_fd_pr__res_high_po w=0.35 l=1610 $ matched to XR2
XM35 psum outp psource_p psource_p sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ follower of outp, 0.125 uA at rest, wide for the pmos mobility
XM37 psum outn psource_n psource_n sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to XM35
XM36 vss vmid pref pref sky130_fd_pr__pfet_01v8_lvt w=16 l=2 m=4 mult=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four times XM35
XR4 psource_p pref vss sky130_fd_pr__res_high_po w=0.35 l=1610 $ matched to XR2
XR5 psource_n pref vss sky130_fd_pr__res_high_po w=0.35 l=1610 $ matched to XR2

* sense tails
* The quarter units of both polarities come from one chain, so the two shut-off points match.
XM40 quarter_gate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source into a four-unit diode
XM41 quarter_gate quarter_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four units, a unit copy carries a quarter
XM42 pquarter_gate quarter_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter unit into the pmos diode
XM43 pquarter_gate pquarter_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit pmos diode at a quarter unit
XM44 nsource_p quarter_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter unit, 0.2 V across XR2 sets the shut-off
XM45 nsource_n quarter_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XM44
XM46 psource_p pquarter_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter unit
XM47 psource_n pquarter_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XM46
XM48 nref nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, keeps XM32 on across the whole swing
XM50 pref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit

* sense mirrors
* The nmos sum adds to the cmfb diode and the pmos sum takes from it, three times each.
XM60 nsum nsum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt diode leaves XM31 and XM33 room with an output 0.6 V above vmid
XM61 nmirror nsum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=3 mult=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gain of three
XM64 cmfb pcas nmirror vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, so XM61 sits as near its rail as XM63 and the two gains err alike
XM62 psum psum vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt diode
XM63 pmirror psum vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gain of three
XM67 cmfb ncas pmirror vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode, as XM64

* cmfb diode
XM18 cmfb ncas cmfb_mid vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascoded diode, drain matched to the branch sinks
XM19 cmfb_mid cmfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit diode

* common-mode replica
* Both output branches at a quarter, less one DAC2 unit, feed the cmfb diode. With the
* outputs at vmid the two sense sums cancel, so the branch sinks take what the folds leave
* after the DAC2 load. The replica runs on the real inputs, so when a large input starves
* one tail and empties one fold, the replica loses the same current and the sinks follow.
XM20 replica_fold_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ with XM24, a quarter of XM5
XM24 replica_fold_p pbias replica_half_p vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half unit as two units in series, closer than one L=4 device
XM65 replica_half_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lower unit of the pair
XM29 replica_fold_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ with XM38, a quarter of XM6
XM38 replica_fold_n pbias replica_half_n vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half unit
XM66 replica_half_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lower unit of the pair
XM21 replica_fold_n inp replica_source_p vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ a quarter of XM1
XM27 replica_fold_p inn replica_source_n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ a quarter of XM2
XR6 replica_source_p replica_source_n vss sky130_fd_pr__res_high_po w=0.35 l=2120 $ four times XR1
XM22 replica_source_p nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of XM3
XM28 replica_source_n nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of XM4
XM23 cmfb pcas replica_fold_p vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of XM7
XM34 cmfb pcas replica_fold_n vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of XM8
XM39 dac_gate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source, as in the bias block's DAC2 branch
XM25 dac_gate dac_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three units, as the ndac2 diode
XM26 dac_drain dac_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one DAC2 unit, half of a branch's share of DAC2
XM30 cmfb ncas dac_drain vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit cascode, as in the DAC cell

* estimated wire loads
Cw_source_p source_p vss 3f
Cw_source_n source_n vss 3f
Cw_fold_p fold_p vss 2f
Cw_fold_n fold_n vss 2f
Cw_sink_p sink_p vss 2f
Cw_sink_n sink_n vss 2f
Cw_cmfb cmfb vss 3f
Cw_cmfb_mid cmfb_mid vss 1f
Cw_nsum nsum vss 3f
Cw_psum psum vss 3f
Cw_nmirror nmirror vss 2f
Cw_pmirror pmirror vss 2f
Cw_nsource_p nsource_p vss 2f
Cw_nsource_n nsource_n vss 2f
Cw_nref nref vss 3f
Cw_psource_p psource_p vss 2f
Cw_psource_n psource_n vss 2f
Cw_pref pref vss 3f
Cw_quarter_gate quarter_gate vss 2f
Cw_pquarter_gate pquarter_gate vss 2f
Cw_replica_fold_p replica_fold_p vss 2f
Cw_replica_fold_n replica_fold_n vss 2f
Cw_replica_half_p replica_half_p vss 1f
Cw_replica_half_n replica_half_n vss 1f
Cw_replica_source_p replica_source_p vss 2f
Cw_replica_source_n replica_source_n vss 2f
Cw_dac_gate dac_gate vss 2f
Cw_dac_drain dac_drain vss 1f

.ends strix_ota2
