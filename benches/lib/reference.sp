* Reference current source
* A cascoded mirror: 1 uA with 1 GOhm of output resistance. Its output device's drain
* junction bounds the pin to a diode above the source's supply while the IP is unpowered.
.subckt reference_source out supply
i_ref supply out 1u
r_ref supply out 1g
XMO out supply supply supply sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends reference_source
