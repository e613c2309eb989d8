* Sense mirror model
* Each side is a current source with the mirror's output resistance and capacitance.
.subckt sense_mirror out_p out_n vss
r_p out_p vss 20meg
c_p out_p vss 2p
r_n out_n vss 20meg
c_n out_n vss 2p
.ends sense_mirror
