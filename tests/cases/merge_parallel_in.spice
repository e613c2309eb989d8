* Written for tests/test_merge_parallel.py: three fingers of one transistor, one of them
* drawn with drain and source swapped, a dummy with all terminals on one net, a finger
* pair of another size and a capacitor
.subckt pair vdd vss a b g
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.1 ps=1 w=1 l=2
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=1 l=2
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.1 ps=1 w=1 l=2
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=2
X4 a g b vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=0.4 ps=3 w=2 l=2
X5 a g b vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=0.4
+ ps=3 w=2 l=2
C0 a vss 1.5f
.ends pair
.subckt other a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.1 ps=1 w=1 l=2
.ends other
