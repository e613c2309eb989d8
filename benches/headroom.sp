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

* replicas of the first integrator's devices, one for each size
* The extracted core's devices carry no names, so each core device's saturation voltage is read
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

* dac1 sinks and cascodes
set devices = ( $devices m.x_dac1.x_unit_0.xms.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices m.x_dac1.x_unit_0.xmc.msky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices m.x_dac1.x_unit_4.xms.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices m.x_dac1.x_unit_4.xmc.msky130_fd_pr__nfet_01v8_lvt )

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
* output devices, its CMFB tails, and the input common-mode loop's sinks, by their extracted nets
set core = ( xm1 xm2 xm3 xm4 xm5 xm12 xm13 xm14 xm15 xm8 xm9 xm10 xm11 xm18 xm19 xm20 xm21 )
set core = ( $core xm28 xm31 xm36 xm39 xkp xkn )
set replica = ( pair pair sink source source cascode cascode sink sink control_n control_p )
set replica = ( $replica control_n control_p output_p output_n output_p output_n source source )
set replica = ( $replica source source common common )
set drain = ( x_int1.xcore.xota_top_p x_int1.xcore.xota_top_n x_int1.xcore.xota_tail x_int1.xcore.xota_top_p )
set drain = ( $drain x_int1.xcore.xota_top_n x_int1.xcore.xota_bottom_p x_int1.xcore.xota_bottom_n x_int1.xcore.xota_sink_p )
set drain = ( $drain x_int1.xcore.xota_sink_n x_int1.xcore.xota_top_p x_int1.xcore.xota_bottom_p x_int1.xcore.xota_top_n )
set drain = ( $drain x_int1.xcore.xota_bottom_n v1p v1p v1n v1n x_int1.xcore.xota_cmfb1_tail_p )
set drain = ( $drain x_int1.xcore.xota_cmfb1_tail_n x_int1.xcore.xota_cmfb2_tail x_int1.xcore.xota_cmfb2_tail vgp vgn )
set gate = ( vgp vgn nbias x_int1.cmfb1_top x_int1.cmfb1_top ncas ncas nbias nbias )
set gate = ( $gate x_int1.xcore.xota_float_n x_int1.xcore.xota_float_p x_int1.xcore.xota_float_n x_int1.xcore.xota_float_p )
set gate = ( $gate x_int1.xcore.xota_top_p x_int1.xcore.xota_bottom_p x_int1.xcore.xota_top_n x_int1.xcore.xota_bottom_n )
set gate = ( $gate pbias pbias pbias pbias x_int1.xcore.xicmfb_control x_int1.xcore.xicmfb_control )
set source = ( x_int1.xcore.xota_tail x_int1.xcore.xota_tail ground vdd vdd x_int1.xcore.xota_sink_p x_int1.xcore.xota_sink_n )
set source = ( $source ground ground x_int1.xcore.xota_bottom_p x_int1.xcore.xota_top_p x_int1.xcore.xota_bottom_n )
set source = ( $source x_int1.xcore.xota_top_n vdd ground vdd ground vdd vdd vdd vdd )
set source = ( $source x_int1.xcore.xicmfb_sink_p x_int1.xcore.xicmfb_sink_n )
set body = ( ground ground ground vdd vdd ground ground ground ground ground vdd ground vdd vdd ground )
set body = ( $body vdd ground vdd vdd vdd vdd ground ground )
set model = ( nfet_01v8_lvt nfet_01v8 pfet_01v8 nfet_01v8 nfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt )
set model = ( $model nfet_01v8 nfet_01v8 )
set sizes = ( pair sink source cascode control_n control_p output_p output_n common )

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
    echo "margin_mv $&margin vds_mv $&drop vdsat_mv $&saturation x_int1.$device"
    if margin < least
      let least = margin
      set least_device = x_int1.$device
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
set switches = ( m.x_dac1.x_unit_0.xmp.msky130_fd_pr__nfet_01v8 m.x_dac1.x_unit_4.xmn.msky130_fd_pr__nfet_01v8 )
set switches = ( $switches m.x_dac2_0.xmp.msky130_fd_pr__nfet_01v8 m.x_dac2_2.xmn.msky130_fd_pr__nfet_01v8 )
foreach device $switches
  let drop = 1e3*abs(@$device$vds)
  if drop > switch_drop_mv
    let switch_drop_mv = drop
  end
end
print least_margin_mv switch_drop_mv
.endc

.end
