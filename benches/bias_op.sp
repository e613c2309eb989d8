Strix bias start-up and unit currents
.include benches/lib/reference.sp

* supplies
vdd vdd 0 pwl(0 0 10u {vdd})
vddu vddu 0 pwl(0 0 10u {vdd})
x_ref iref vddu reference_source

x_bias vdd 0 vmid nbias ncas pbias pcas ndac2 knee_ref strix_bias

* unit sinks and source, cascoded as the blocks use them, and the whole of DAC1
vsn sink_n 0 {vdd/2}
XCN sink_n ncas mid_n 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUN mid_n nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vsr sink_r 0 {vdd/2}
x_dac1 vddu 0 iref ncas vddu 0 vddu 0 sink_r sink_r strix_dac1
vsd sink_d 0 {vdd/2}
XCD sink_d ncas mid_d 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUD mid_d ndac2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vsp source_p 0 {vdd/2}
XCP source_p pcas mid_p vddu sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUP mid_p pbias vddu vddu sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save vdd vdd#branch vsn#branch vsr#branch vsd#branch vsp#branch vmid iref mid_n mid_p @m.xun.msky130_fd_pr__nfet_01v8[vdsat] @m.xup.msky130_fd_pr__pfet_01v8[vdsat]
tran 20n 100u 0 20n

* final values over the last 10 us
let in = -vsn#branch
let ip = vsp#branch
let ir = -vsr#branch/8
let id = -vsd#branch
meas tran i_nbias avg in from=90u to=100u
meas tran i_pbias avg ip from=90u to=100u
meas tran i_ref avg ir from=90u to=100u
meas tran i_dac2 avg id from=90u to=100u
meas tran vmid_v avg v(vmid) from=90u to=100u
meas tran idd avg vdd#branch from=90u to=100u
meas tran v_sink_n avg v(mid_n) from=90u to=100u
meas tran v_source_p avg v(mid_p) from=90u to=100u
meas tran v_supply avg v(vdd) from=90u to=100u
meas tran v_iref avg v(iref) from=90u to=100u
meas tran vdsat_n avg @m.xun.msky130_fd_pr__nfet_01v8[vdsat] from=90u to=100u
meas tran vdsat_p avg @m.xup.msky130_fd_pr__pfet_01v8[vdsat] from=90u to=100u

* settling: last time after the ramp that any unit is outside 2%
if i_nbias > 0 & i_pbias > 0 & i_ref > 0 & i_dac2 > 0
  let outside = (abs(in/i_nbias - 1) gt 0.02) + (abs(ip/i_pbias - 1) gt 0.02) + (abs(ir/i_ref - 1) gt 0.02) + (abs(id/i_dac2 - 1) gt 0.02)
  let late = (outside gt 0) * time
  let settle_us = (vecmax(late) - 10u) * 1e6
  let settle_us = settle_us * (settle_us gt 0)
  if vecmax(late) < 95u
    print settle_us
  end
  let i_nbias_ua = i_nbias * 1e6
  let i_pbias_ua = i_pbias * 1e6
  let i_ref_ua = i_ref * 1e6
  let i_dac2_ua = i_dac2 * 1e6
  let idd_ua = -idd * 1e6
  let margin_n_mv = (v_sink_n - abs(vdsat_n)) * 1e3
  let margin_p_mv = (v_supply - v_source_p - abs(vdsat_p)) * 1e3
  print i_nbias_ua i_pbias_ua i_ref_ua i_dac2_ua vmid_v idd_ua margin_n_mv margin_p_mv
end
.endc
.end
