* Converting core headroom

.include cells/strix_int1.spice
.include cells/strix_int2.spice
.include benches/lib/sense_mirror.sp
.include benches/lib/reference.sp

.param icm=8u

* supply and bias
vsup vdd 0 {vdd}
v_ref ref_supply 0 {vdd}
x_ref iref ref_supply reference_source
x_bias vdd 0 vmid nbias ncas pbias pcas ndac2 knee_ref strix_bias

* sense mirror at mid-scale
i_p 0 vgp {icm}
i_n 0 vgn {icm}
x_mirror vgp vgn 0 sense_mirror

* integrators out of reset
v_rst rst 0 0
x_int1 vdd 0 vgp vgn v1p v1n rst vmid nbias ncas pbias pcas knee_ref strix_int1
x_int2 vdd 0 v1p v1n v2p v2n rst vmid nbias ncas pbias pcas strix_int2

* Resistors across C1 and C2 give both integrators a DC point at mid-scale.
r_hold_p vgp v1n 1g
r_hold_n vgn v1p 1g
r_hold_2 v2p v2n 100meg

* DAC1 split four and four
v_q q 0 {vdd}
v_qb qb 0 0
x_dac1 vdd 0 iref ncas q qb qb q vgp vgn strix_dac1

* DAC2 split two and two
x_dac2_0 vdd 0 q qb v2p v2n ndac2 ncas strix_dac
x_dac2_1 vdd 0 q qb v2p v2n ndac2 ncas strix_dac
x_dac2_2 vdd 0 qb q v2p v2n ndac2 ncas strix_dac
x_dac2_3 vdd 0 qb q v2p v2n ndac2 ncas strix_dac

* comparator idle
v_clk clk_source 0 0
r_clk clk_source clk 50
x_comp vdd 0 clk v2p v2n q_comp qb_comp strix_comp

* replicas of the first integrator's and DAC1's devices, one for each size
* The extracted blocks' devices carry no names, so each core device's saturation voltage is read
* from a replica of its size, biased in turn at that device's terminal voltages with its
* source at ground.
v_rep_gate rep_gate 0 0
v_rep_drain rep_drain 0 0
v_rep_body rep_body 0 0
x_rep_pair rep_drain rep_gate 0 rep_body sky130_fd_pr__nfet_01v8_lvt w=6.4 l=2
x_rep_sink rep_drain rep_gate 0 rep_body sky130_fd_pr__nfet_01v8 w=1 l=2
x_rep_source rep_drain rep_gate 0 rep_body sky130_fd_pr__pfet_01v8 w=2 l=2
x_rep_cascode rep_drain rep_gate 0 rep_body sky130_fd_pr__nfet_01v8 w=1 l=1
x_rep_control_n rep_drain rep_gate 0 rep_body sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.5
x_rep_control_p rep_drain rep_gate 0 rep_body sky130_fd_pr__pfet_01v8_lvt w=2.1 l=0.5
x_rep_output_p rep_drain rep_gate 0 rep_body sky130_fd_pr__pfet_01v8_lvt w=0.72 l=0.5
x_rep_output_n rep_drain rep_gate 0 rep_body sky130_fd_pr__nfet_01v8 w=0.72 l=0.5
x_rep_common rep_drain rep_gate 0 rep_body sky130_fd_pr__nfet_01v8 w=10 l=8
x_rep_dac_sink rep_drain rep_gate 0 rep_body sky130_fd_pr__nfet_01v8 w=12 l=4
x_rep_dac_cascode rep_drain rep_gate 0 rep_body sky130_fd_pr__nfet_01v8_lvt w=4 l=1
v_ground ground 0 0

.control
set num_threads=1
let least_margin_mv = -999
set least_device = none
let least = 1e3
let listed = 0
let read = 0
let vs = 0
let vg = 0
let vd = 0
let vb = 0
let index = 0
let kind = 0
op

* devices that must stay saturated
set devices = ( )

* dac2 sinks and cascodes
set devices = ( $devices m.x_dac2_0.xms.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices m.x_dac2_0.xmc.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices m.x_dac2_2.xms.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices m.x_dac2_2.xmc.msky130_fd_pr__nfet_01v8 )

* ota2 pair, tails, folding sources, cascodes and branch sinks
set devices = ( $devices m.x_int2.x_ota2.xm1.msky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices m.x_int2.x_ota2.xm2.msky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices m.x_int2.x_ota2.xm3.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices m.x_int2.x_ota2.xm4.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices m.x_int2.x_ota2.xm5.msky130_fd_pr__pfet_01v8 )
set devices = ( $devices m.x_int2.x_ota2.xm6.msky130_fd_pr__pfet_01v8 )
set devices = ( $devices m.x_int2.x_ota2.xm7.msky130_fd_pr__pfet_01v8 )
set devices = ( $devices m.x_int2.x_ota2.xm8.msky130_fd_pr__pfet_01v8 )
set devices = ( $devices m.x_int2.x_ota2.xm9.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices m.x_int2.x_ota2.xm10.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices m.x_int2.x_ota2.xm11.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices m.x_int2.x_ota2.xm12.msky130_fd_pr__nfet_01v8 )

* ota2 common-mode sense: followers, their tails, mirrors and cascodes
set devices = ( $devices m.x_int2.x_ota2.xm31.msky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices m.x_int2.x_ota2.xm33.msky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices m.x_int2.x_ota2.xm35.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices m.x_int2.x_ota2.xm37.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices m.x_int2.x_ota2.xm44.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices m.x_int2.x_ota2.xm45.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices m.x_int2.x_ota2.xm46.msky130_fd_pr__pfet_01v8 )
set devices = ( $devices m.x_int2.x_ota2.xm47.msky130_fd_pr__pfet_01v8 )
set devices = ( $devices m.x_int2.x_ota2.xm61.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices m.x_int2.x_ota2.xm63.msky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices m.x_int2.x_ota2.xm64.msky130_fd_pr__pfet_01v8 )
set devices = ( $devices m.x_int2.x_ota2.xm67.msky130_fd_pr__nfet_01v8 )

* first integrator: OTA1's pair, tail, folding sources, cascodes, branch sinks, class-AB and
* output devices, its CMFB tails, and the input common-mode loop's sinks, then one sink and
* cascode of each half of DAC1, by their extracted nets
set core = ( x_int1.xm1 x_int1.xm2 x_int1.xm3 x_int1.xm4 x_int1.xm5 x_int1.xm12 x_int1.xm13 x_int1.xm14 )
set core = ( $core x_int1.xm15 x_int1.xm8 x_int1.xm9 x_int1.xm10 x_int1.xm11 x_int1.xm18 x_int1.xm19 )
set core = ( $core x_int1.xm20 x_int1.xm21 x_int1.xm28 x_int1.xm31 x_int1.xm36 x_int1.xm39 x_int1.xkp x_int1.xkn )
set core = ( $core x_dac1.sink_0 x_dac1.cascode_0 x_dac1.sink_4 x_dac1.cascode_4 )
set replica = ( pair pair sink source source cascode cascode sink sink control_n control_p )
set replica = ( $replica control_n control_p output_p output_n output_p output_n source source )
set replica = ( $replica source source common common dac_sink dac_cascode dac_sink dac_cascode )
set drain = ( x_int1.xcore.xota_top_p x_int1.xcore.xota_top_n x_int1.xcore.xota_tail x_int1.xcore.xota_top_p )
set drain = ( $drain x_int1.xcore.xota_top_n x_int1.xcore.xota_bottom_p x_int1.xcore.xota_bottom_n x_int1.xcore.xota_sink_p )
set drain = ( $drain x_int1.xcore.xota_sink_n x_int1.xcore.xota_top_p x_int1.xcore.xota_bottom_p x_int1.xcore.xota_top_n )
set drain = ( $drain x_int1.xcore.xota_bottom_n v1p v1p v1n v1n x_int1.xcore.xota_cmfb1_tail_p )
set drain = ( $drain x_int1.xcore.xota_cmfb1_tail_n x_int1.xcore.xota_cmfb2_tail x_int1.xcore.xota_cmfb2_tail vgp vgn )
set drain = ( $drain x_dac1.x_unit_0_tail x_dac1.x_unit_0_common x_dac1.x_unit_4_tail x_dac1.x_unit_4_common )
set gate = ( vgp vgn nbias x_int1.cmfb1_top x_int1.cmfb1_top ncas ncas nbias nbias )
set gate = ( $gate x_int1.xcore.xota_float_n x_int1.xcore.xota_float_p x_int1.xcore.xota_float_n x_int1.xcore.xota_float_p )
set gate = ( $gate x_int1.xcore.xota_top_p x_int1.xcore.xota_bottom_p x_int1.xcore.xota_top_n x_int1.xcore.xota_bottom_n )
set gate = ( $gate pbias pbias pbias pbias x_int1.xcore.xicmfb_control x_int1.xcore.xicmfb_control )
set gate = ( $gate x_dac1.nbias_ref ncas x_dac1.nbias_ref ncas )
set source = ( x_int1.xcore.xota_tail x_int1.xcore.xota_tail ground vdd vdd x_int1.xcore.xota_sink_p x_int1.xcore.xota_sink_n )
set source = ( $source ground ground x_int1.xcore.xota_bottom_p x_int1.xcore.xota_top_p x_int1.xcore.xota_bottom_n )
set source = ( $source x_int1.xcore.xota_top_n vdd ground vdd ground vdd vdd vdd vdd )
set source = ( $source x_int1.xcore.xicmfb_sink_p x_int1.xcore.xicmfb_sink_n )
set source = ( $source x_dac1.x_unit_0_source x_dac1.x_unit_0_tail x_dac1.x_unit_4_source x_dac1.x_unit_4_tail )
set body = ( ground ground ground vdd vdd ground ground ground ground ground vdd ground vdd vdd ground )
set body = ( $body vdd ground vdd vdd vdd vdd ground ground ground ground ground ground )
set model = ( nfet_01v8_lvt nfet_01v8 pfet_01v8 nfet_01v8 nfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt )
set model = ( $model nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8_lvt )
set sizes = ( pair sink source cascode control_n control_p output_p output_n common dac_sink dac_cascode )

set vds = "[vds]"
set vdsat = "[vdsat]"
foreach device $core
  let index = index + 1
  let listed = listed + 1
  set nets = ( $drain[$&index] $gate[$&index] $source[$&index] $body[$&index] )

  * bias the replica of this size as the device, source at ground
  let vs = v($nets[3])
  let vd = v($nets[1]) - vs
  let vg = v($nets[2]) - vs
  let vb = v($nets[4]) - vs
  alter v_rep_drain dc = $&vd
  alter v_rep_gate dc = $&vg
  alter v_rep_body dc = $&vb
  op
  let kind = 0
  foreach size $sizes
    let kind = kind + 1
    strcmp other $replica[$&index] $size
    if $other = 0
      set flavour = $model[$&kind]
    end
  end
  set instance = m.x_rep_$replica[$&index].msky130_fd_pr__$flavour
  let drop = 1e3*abs(@$instance$vds)
  let saturation = 1e3*abs(@$instance$vdsat)
  let margin = drop - saturation
  if length(margin) = 1
    let read = read + 1
    echo "margin_mv $&margin vds_mv $&drop vdsat_mv $&saturation $device"
    if margin < least
      let least = margin
      set least_device = $device
    end
  end
end

* least vds - vdsat, magnitudes so that both polarities read alike
* A device that cannot be read leaves the failing default in place. ngspice takes
* $device[vds] as an element of a list, so the brackets come from variables.
foreach device $devices
  let listed = listed + 1
  let drain = 1e3*abs(@$device$vds)
  let saturation = 1e3*abs(@$device$vdsat)
  let margin = drain - saturation
  if length(margin) = 1
    let read = read + 1
    echo "margin_mv $&margin vds_mv $&drain vdsat_mv $&saturation $device"
    if margin < least
      let least = margin
      set least_device = $device
    end
  end
end
if read = listed
  let least_margin_mv = least
end
echo "least_margin_device $least_device"

* The DAC switches are driven to the rails, so the one that is on runs in triode; its drop
* comes off the cascode's room and is printed for reference.
let switch_drop_mv = 0
set switches = ( m.x_dac2_0.xmp.msky130_fd_pr__nfet_01v8 m.x_dac2_2.xmn.msky130_fd_pr__nfet_01v8 )
foreach device $switches
  let drop = 1e3*abs(@$device$vds)
  if drop > switch_drop_mv
    let switch_drop_mv = drop
  end
end
* DAC1's switches by their extracted nets: unit 0 steers to vgp, unit 4 to vgn
let drop = 1e3*abs(v(vgp) - v(x_dac1.x_unit_0_common))
if drop > switch_drop_mv
  let switch_drop_mv = drop
end
let drop = 1e3*abs(v(vgn) - v(x_dac1.x_unit_4_common))
if drop > switch_drop_mv
  let switch_drop_mv = drop
end
print least_margin_mv switch_drop_mv
.endc

.end
