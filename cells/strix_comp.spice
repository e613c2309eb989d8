* Strix comparator

.subckt strix_comp vdd vss clk inp inn q qb

* clock buffer
XM1 clk_bar clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum stage, small load on clk
XM2 clk_bar clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XM3 clock clk_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ drives the tail and four reset gates
XM4 clock clk_bar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the first stage

* tail
XM5 tail clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, so the pair integrates over a few ns before the latch takes over

* input pair
XM6 drain_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for overdrive at vmid 0.81 V, L=0.5 for matching
XM7 drain_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XM6

* regeneration
* Gate area on the latch nodes slows regeneration enough that a transient step of 1 ns
* or less resolves a 1 mV decision at every corner; with minimum devices the
* simulator's implicit steps damped or reversed it.
XM8 latch_p latch_n drain_p vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=1 for matching and node capacitance
XM9 latch_n latch_p drain_n vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XM8
XM10 latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice XM8 for the hole mobility
XM11 latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XM10

* precharge
XM12 latch_p clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XM13 latch_n clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XM14 drain_p clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clears the pair's drains, no memory of the last bit
XM15 drain_n clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* latch buffers
* Equal inverters reset high every cycle keep the SR latch's state-dependent load off
* the latch nodes, which would otherwise give the decision a memory of the last bit.
XM24 buffer_p latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XM25 buffer_p latch_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XM26 set_bar buffer_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the nand inputs
XM27 set_bar buffer_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XM28 buffer_n latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror of XM24
XM29 buffer_n latch_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror of XM25
XM30 reset_bar buffer_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ mirror of XM26
XM31 reset_bar buffer_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror of XM27

* nand sr latch
* set_bar falls when inp > inn and sets q; both inputs high between decisions hold it.
XM16 q set_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ q drives twelve DAC drivers
XM17 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XM16
XM18 q set_bar nand_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the minimum
XM19 nand_p qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
XM20 qb reset_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XM16
XM21 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XM17
XM22 qb reset_bar nand_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XM18
XM23 nand_n q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XM19

* estimated wire loads
Cw_clk_bar clk_bar vss 1f
Cw_clock clock vss 3f
Cw_tail tail vss 1f
Cw_drain_p drain_p vss 1f
Cw_drain_n drain_n vss 1f
Cw_latch_p latch_p vss 2f
Cw_latch_n latch_n vss 2f
Cw_buffer_p buffer_p vss 1f
Cw_buffer_n buffer_n vss 1f
Cw_set_bar set_bar vss 1f
Cw_reset_bar reset_bar vss 1f
Cw_nand_p nand_p vss 1f
Cw_nand_n nand_n vss 1f

.ends strix_comp
