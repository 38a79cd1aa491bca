vga_trim block bench: trim DAC steps and ranges, return currents and the calibration switches
.include ../../circuits/vga_trim.spice
.include ../../circuits/vga_stage.spice
.include ../../circuits/vga_bias.spice
.include ../fixture.spice
.param vmid={vdd-0.40}
.option method=gear reltol=1e-4

* supplies, the trim on its own
VDD vdd 0 {vdd}
VDDT vddt 0 {vdd}

* vbgen: the V/R reference into the W 16 um, L 8 um diode
VBG vbg 0 1.2
XREF vbg vbgen vdd 0 vga_iref
XGEN vbgen vbgen 0 0 sg13_lv_nmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u

* string nodes, the R_A ends 40 mV apart and the R_B ends 150 mV apart
VCM vcm 0 {vmid}
VRIP rip vcm 0.02
VRIN rin vcm -0.02
VREFP refp vcm 0.075
VREFN refn vcm -0.075
VCREF vcref vcm 0

* law currents
IDP 0 dp 5u
IDN dn 0 5u
INP 0 np 5u
INN nn 0 5u

* codes and mode
VTI0 ti0 0 0
VTI1 ti1 0 0
VTI2 ti2 0 0
VTI3 ti3 0 0
VTI4 ti4 0 0
VTI5 ti5 0 0
VTI6 ti6 0 0
VTO0 to0 0 0
VTO1 to1 0 0
VTO2 to2 0 0
VTO3 to3 0 0
VTO4 to4 0 0
VTO5 to5 0 0
VTO6 to6 0 0
VCAL cal 0 0

XDUT ti0 ti1 ti2 ti3 ti4 ti5 ti6 to0 to1 to2 to3 to4 to5 to6 cal rip rin gp gn dp dn np nn refp refn vcm vcref
+ tcp tcn vbgen vddt 0 vga_trim

* replica for the output trim's step at the replica output: inputs at vcmo +-35 mV, tcp on vc, tcn on vcref
XREFB vbg ibias vdd 0 vga_iref
XB ibias vbn vbna vbgb vbota vcrefb vcmo vcmi trs trs cmb cmb vdd 0 vga_bias
VRP rp vcmo 0.035
VRN rn vcmo -0.035
VGR vgr 0 0.4
XREP rp rn rop ron vgr tcp tcn vbn vbna vdd 0 vga_stage

.control
set num_threads=1
op
let vddv = v(vdd)
set vdd_s = "$&vddv"
let vgmax = vddv - 0.1
set vgmax_s = "$&vgmax"

* replica at the bottom of the law: the highest vg with a gain under 0.95, or vg = 0 where even the floor
* is above 0.95 (slow_cold), both codes at 64
alter vti6 dc = $vdd_s
alter vto6 dc = $vdd_s
dc vgr 0 $vgmax_s 0.002
let grep = (v(rop) - v(ron))/0.07
let vgsw = v(vgr)
let kb = 0
let j = 0
while j < length(grep)
  if grep[j] < 0.95
    let kb = j
  end
  let j = j + 1
end
let vgbot = vgsw[kb]
let gbot = grep[kb]
echo "replica_vg_bottom = $&vgbot"
echo "replica_gain_bottom = $&gbot"
set vgbot_s = "$&vgbot"
alter vgr dc = $vgbot_s

* code sweep, both trims at the same code
setplot const
let vddv = $vdd_s
let t1v = vector(128)*0
let t1e = vector(128)*0
let t2v = vector(128)*0
let rov = vector(128)*0
let inet = vector(128)*0
let iref = vector(128)*0
let idd = vector(128)*0
let ibit = vector(128)*0
foreach c 0 127 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72
  setplot const
  let cc = $c
  let k = 0
  while k < 7
    let bit = floor(cc/2^k) - 2*floor(cc/2^(k + 1))
    let lvl = bit*vddv
    set ks = "$&k"
    set lv = "$&lvl"
    alter vti$ks dc = $lv
    alter vto$ks dc = $lv
    let k = k + 1
  end
  op
  let a1 = v(gp) - v(rip) - v(gn) + v(rin)
  let irip = i(vrip) - 5e-6
  let irin = i(vrin) + 5e-6
* with the return mismatch through half of the R_A string, about 15 kohm
  let a2 = a1 + 15e3*(irip - irin)
  let a3 = v(tcn) - v(tcp)
  let a4 = v(rop) - v(ron)
  let a5 = (irip + irin)*1e9
  let a6 = i(vcref)*1e9
  let a7 = -i(vddt)*1e6
  let a8 = (abs(i(vti0)) + abs(i(vti1)) + abs(i(vti2)) + abs(i(vti3)) + abs(i(vti4)) + abs(i(vti5)) + abs(i(vti6)))*1e12
  let a8 = a8 + (abs(i(vto0)) + abs(i(vto1)) + abs(i(vto2)) + abs(i(vto3)) + abs(i(vto4)) + abs(i(vto5)) + abs(i(vto6)))*1e12
  let a8 = a8 + abs(i(vcal))*1e12
  set s1 = "$&a1"
  set s2 = "$&a2"
  set s3 = "$&a3"
  set s4 = "$&a4"
  set s5 = "$&a5"
  set s6 = "$&a6"
  set s7 = "$&a7"
  set s8 = "$&a8"
  setplot const
  let t1v[$c] = $s1
  let t1e[$c] = $s2
  let t2v[$c] = $s3
  let rov[$c] = $s4
  let inet[$c] = $s5
  let iref[$c] = $s6
  let idd[$c] = $s7
  let ibit[$c] = $s8
end

* input trim
let lsb1 = (t1v[127] - t1v[0])/127
let t1_lsb_mv = 1000*lsb1
let t1_step_msb_mv = 1000*(t1v[64] - t1v[63])
let t1_range_pos_mv = 1000*t1v[127]
let t1_range_neg_mv = -1000*t1v[0]
let t1_lsb_ra_mv = 1000*(t1e[127] - t1e[0])/127
echo "t1_lsb_mv = $&t1_lsb_mv"
echo "t1_step_msb_mv = $&t1_step_msb_mv"
echo "t1_range_pos_mv = $&t1_range_pos_mv"
echo "t1_range_neg_mv = $&t1_range_neg_mv"
echo "t1_lsb_with_ra_mv = $&t1_lsb_ra_mv"
let dmax = 0
let c = 56
while c < 72
  let d = (t1v[c + 1] - t1v[c])/lsb1 - 1
  if abs(d) > abs(dmax)
    let dmax = d
  end
  let c = c + 1
end
let t1_dnl_msb_lsb = (t1v[64] - t1v[63])/lsb1 - 1
echo "t1_dnl_mid_lsb = $&dmax"
echo "t1_dnl_msb_lsb = $&t1_dnl_msb_lsb"

* output trim at its pins and at the replica output
let lsb2 = (t2v[127] - t2v[0])/127
let t2_lsb_mv = 1000*lsb2
let t2_step_msb_mv = 1000*(t2v[64] - t2v[63])
let t2_range_pos_mv = 1000*t2v[127]
let t2_range_neg_mv = -1000*t2v[0]
echo "t2_lsb_mv = $&t2_lsb_mv"
echo "t2_step_msb_mv = $&t2_step_msb_mv"
echo "t2_range_pos_mv = $&t2_range_pos_mv"
echo "t2_range_neg_mv = $&t2_range_neg_mv"
let dmax = 0
let c = 56
while c < 72
  let d = (t2v[c + 1] - t2v[c])/lsb2 - 1
  if abs(d) > abs(dmax)
    let dmax = d
  end
  let c = c + 1
end
echo "t2_dnl_mid_lsb = $&dmax"
let gain2 = (rov[127] - rov[0])/(t2v[127] - t2v[0])
let rmid = (rov[63] + rov[64])/2
let t2_out_lsb_mv = 1000*(rov[127] - rov[0])/127
let t2_out_range_pos_mv = 1000*(rov[127] - rmid)
let t2_out_range_neg_mv = 1000*(rmid - rov[0])
echo "t2_gain = $&gain2"
echo "t2_out_lsb_mv = $&t2_out_lsb_mv"
echo "t2_out_range_pos_mv = $&t2_out_range_pos_mv"
echo "t2_out_range_neg_mv = $&t2_out_range_neg_mv"

* return currents and supply
let t1_net_return_na = inet[64]
let t1_net_return_code0_na = inet[0]
let t1_net_return_code127_na = inet[127]
let t2_vcref_na = iref[64]
let t2_vcref_code0_na = iref[0]
let t2_vcref_code127_na = iref[127]
let idd_ua = idd[64]
let logic_inputs_pa = max(ibit[0], ibit[127])
echo "t1_net_return_na = $&t1_net_return_na"
echo "t1_net_return_code0_na = $&t1_net_return_code0_na"
echo "t1_net_return_code127_na = $&t1_net_return_code127_na"
echo "t2_vcref_na = $&t2_vcref_na"
echo "t2_vcref_code0_na = $&t2_vcref_code0_na"
echo "t2_vcref_code127_na = $&t2_vcref_code127_na"
echo "idd_ua = $&idd_ua"
echo "logic_inputs_pa = $&logic_inputs_pa"

* calibration switches (both devices of each gate), law currents of 5 uA, both codes at 127
foreach bk 0 1 2 3 4 5 6
  alter vti$bk dc = $vdd_s
  alter vto$bk dc = $vdd_s
end
op
let d1 = v(dp) - v(rip)
let d2 = v(rin) - v(dn)
let d3 = v(np) - v(refp)
let d4 = v(refn) - v(nn)
let series_drop_mv = 1000*max(max(d1, d2), max(d3, d4))
let l1 = abs(@n.xdut.xhdp.nsg13_lv_pmos[ids] + @n.xdut.xhdpn.nsg13_lv_nmos[ids])
let l2 = abs(@n.xdut.xhdn.nsg13_lv_pmos[ids] + @n.xdut.xhdnn.nsg13_lv_nmos[ids])
let l3 = abs(@n.xdut.xhnp.nsg13_lv_pmos[ids] + @n.xdut.xhnpn.nsg13_lv_nmos[ids])
let l4 = abs(@n.xdut.xhnn.nsg13_lv_pmos[ids] + @n.xdut.xhnnn.nsg13_lv_nmos[ids])
let shunt_leak_pa = 1e12*max(max(l1, l2), max(l3, l4))
echo "series_drop_mv = $&series_drop_mv"
echo "shunt_open_leak_pa = $&shunt_leak_pa"
let t1_normal_v = v(gp) - v(rip) - v(gn) + v(rin)
let t2_normal_v = v(tcn) - v(tcp)
set t1_normal_s = "$&t1_normal_v"
set t2_normal_s = "$&t2_normal_v"
set lsb1_s = "$&lsb1"
set lsb2_s = "$&lsb2"
alter vcal dc = $vdd_s
op
* the half-LSB step down of calibration mode, in LSB
let t1_cal_step_lsb = (v(gp) - v(rip) - v(gn) + v(rin) - $t1_normal_s) / $lsb1_s
let t2_cal_step_lsb = (v(tcn) - v(tcp) - $t2_normal_s) / $lsb2_s
echo "t1_cal_step_lsb = $&t1_cal_step_lsb"
echo "t2_cal_step_lsb = $&t2_cal_step_lsb"
let d1 = v(dp) - v(vcm)
let d2 = v(vcm) - v(dn)
let d3 = v(np) - v(vcm)
let d4 = v(vcm) - v(nn)
let shunt_drop_mv = 1000*max(max(d1, d2), max(d3, d4))
let l1 = abs(@n.xdut.xsdp.nsg13_lv_pmos[ids] + @n.xdut.xsdpn.nsg13_lv_nmos[ids])
let l2 = abs(@n.xdut.xsdn.nsg13_lv_pmos[ids] + @n.xdut.xsdnn.nsg13_lv_nmos[ids])
let l3 = abs(i(vrefp))
let l4 = abs(i(vrefn))
let series_leak_pa = 1e12*max(max(l1, l2), max(l3, l4))
echo "shunt_drop_mv = $&shunt_drop_mv"
echo "series_open_leak_pa = $&series_leak_pa"
let a1 = v(gp) - v(rip) - v(gn) + v(rin)
let t1_cal_mv = 1000*a1
echo "t1_code127_cal_mv = $&t1_cal_mv"
alter vcal dc = 0

* string and vcref levels 40 mV either side of vdd - 0.4 V
foreach shift 0.04 -0.04
  let vcmv = vddv - 0.4 + $shift
  set vcm_s = "$&vcmv"
  alter vcm dc = $vcm_s
  op
  let a1 = v(gp) - v(rip) - v(gn) + v(rin)
  let a3 = v(tcn) - v(tcp)
  let vsd = vddv - v(xdut.xt2.p6)
  let vdsc = v(xdut.xt1.m6) - v(xdut.xt1.u6)
  let inr = (i(vrip) + i(vrin))*1e9
  let icr = i(vcref)*1e9
  set h1 = "$&a1"
  set h3 = "$&a3"
  set h5 = "$&vsd"
  set h6 = "$&vdsc"
  set h7 = "$&inr"
  set h8 = "$&icr"
  foreach bk 0 1 2 3 4 5 6
    alter vti$bk dc = 0
    alter vto$bk dc = 0
  end
  op
  let a1 = v(gp) - v(rip) - v(gn) + v(rin)
  let a3 = v(tcn) - v(tcp)
  let l1 = 1000*($h1 - a1)/127
  let l3 = 1000*($h3 - a3)/127
  let vsdm = 1000*$h5
  let vdsm = 1000*$h6
  if $shift > 0
    echo "t1_lsb_cm_high_mv = $&l1"
    echo "t2_lsb_cm_high_mv = $&l3"
    echo "push_vsd_t2_code127_cm_high_mv = $&vsdm"
    echo "cascode_vds_t1_code127_cm_high_mv = $&vdsm"
    echo "t1_net_return_cm_high_na = $h7"
    echo "t2_vcref_cm_high_na = $h8"
  else
    echo "t1_lsb_cm_low_mv = $&l1"
    echo "t2_lsb_cm_low_mv = $&l3"
    echo "push_vsd_t2_code127_cm_low_mv = $&vsdm"
    echo "cascode_vds_t1_code127_cm_low_mv = $&vdsm"
    echo "t1_net_return_cm_low_na = $h7"
    echo "t2_vcref_cm_low_na = $h8"
  end
  foreach bk 0 1 2 3 4 5 6
    alter vti$bk dc = $vdd_s
    alter vto$bk dc = $vdd_s
  end
end
.endc
.end
