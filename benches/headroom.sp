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
x_bias vdd 0 iref vmid nbias ncas pbias pcas nbias_ref ndac2 strix_bias

* sense mirror at mid-scale
i_p 0 vgp {icm}
i_n 0 vgn {icm}
x_mirror vgp vgn 0 sense_mirror

* integrators out of reset
v_rst rst 0 0
x_int1 vdd 0 vgp vgn v1p v1n rst vmid nbias ncas pbias pcas strix_int1
x_int2 vdd 0 v1p v1n v2p v2n rst vmid nbias ncas pbias pcas strix_int2

* Resistors across C1 and C2 give both integrators a DC point at mid-scale.
r_hold_p vgp v1n 1g
r_hold_n vgn v1p 1g
r_hold_2 v2p v2n 100meg

* DAC1 split four and four
v_q q 0 {vdd}
v_qb qb 0 0
x_dac1_0 vdd 0 q qb vgp vgn nbias_ref ncas strix_dac1
x_dac1_1 vdd 0 q qb vgp vgn nbias_ref ncas strix_dac1
x_dac1_2 vdd 0 q qb vgp vgn nbias_ref ncas strix_dac1
x_dac1_3 vdd 0 q qb vgp vgn nbias_ref ncas strix_dac1
x_dac1_4 vdd 0 qb q vgp vgn nbias_ref ncas strix_dac1
x_dac1_5 vdd 0 qb q vgp vgn nbias_ref ncas strix_dac1
x_dac1_6 vdd 0 qb q vgp vgn nbias_ref ncas strix_dac1
x_dac1_7 vdd 0 qb q vgp vgn nbias_ref ncas strix_dac1

* DAC2 split two and two
x_dac2_0 vdd 0 q qb v2p v2n ndac2 ncas strix_dac
x_dac2_1 vdd 0 q qb v2p v2n ndac2 ncas strix_dac
x_dac2_2 vdd 0 qb q v2p v2n ndac2 ncas strix_dac
x_dac2_3 vdd 0 qb q v2p v2n ndac2 ncas strix_dac

* comparator idle
v_clk clk_source 0 0
r_clk clk_source clk 50
x_comp vdd 0 clk v2p v2n q_comp qb_comp strix_comp

.control
set num_threads=1
save v(vgp) v(vgn) v(v1p) v(v1n) v(v2p) v(v2n) v(vmid)
let least_margin_mv = -999
op

* devices that must stay saturated
set devices = ( )

* ota1 pair, tail, folding sources, cascodes and branch sinks
set devices = ( $devices m.x_int1.xcore.xota.xm1.msky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices m.x_int1.xcore.xota.xm2.msky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices m.x_int1.xcore.xota.xm3.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices m.x_int1.xcore.xota.xm4.msky130_fd_pr__pfet_01v8 )
set devices = ( $devices m.x_int1.xcore.xota.xm5.msky130_fd_pr__pfet_01v8 )
set devices = ( $devices m.x_int1.xcore.xota.xm12.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices m.x_int1.xcore.xota.xm13.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices m.x_int1.xcore.xota.xm14.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices m.x_int1.xcore.xota.xm15.msky130_fd_pr__nfet_01v8 )

* ota1 class-ab and output devices
set devices = ( $devices m.x_int1.xcore.xota.xm8.msky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices m.x_int1.xcore.xota.xm9.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices m.x_int1.xcore.xota.xm10.msky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices m.x_int1.xcore.xota.xm11.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices m.x_int1.xcore.xota.xm18.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices m.x_int1.xcore.xota.xm19.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices m.x_int1.xcore.xota.xm20.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices m.x_int1.xcore.xota.xm21.msky130_fd_pr__nfet_01v8 )

* ota1 cmfb tails
set devices = ( $devices m.x_int1.xcore.xota.xm28.msky130_fd_pr__pfet_01v8 )
set devices = ( $devices m.x_int1.xcore.xota.xm31.msky130_fd_pr__pfet_01v8 )
set devices = ( $devices m.x_int1.xcore.xota.xm36.msky130_fd_pr__pfet_01v8 )
set devices = ( $devices m.x_int1.xcore.xota.xm39.msky130_fd_pr__pfet_01v8 )

* icmfb sinks
set devices = ( $devices m.x_int1.xcore.xicmfb.xkp.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices m.x_int1.xcore.xicmfb.xkn.msky130_fd_pr__nfet_01v8 )

* dac1 sinks and cascodes
set devices = ( $devices m.x_dac1_0.xms.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices m.x_dac1_0.xmc.msky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices m.x_dac1_4.xms.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices m.x_dac1_4.xmc.msky130_fd_pr__nfet_01v8_lvt )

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

* least vds - vdsat, magnitudes so that both polarities read alike
* A device that cannot be read leaves the failing default in place. ngspice takes
* $device[vds] as an element of a list, so the brackets come from variables.
set vds = "[vds]"
set vdsat = "[vdsat]"
let least = 1e3
let listed = 0
let read = 0
set least_device = none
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
set switches = ( m.x_dac1_0.xmp.msky130_fd_pr__nfet_01v8 m.x_dac1_4.xmn.msky130_fd_pr__nfet_01v8 )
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
