* chain of three vga_stage with vga_bias, vg and vc forced
.include ../../circuits/vga_core.spice
.include ../../circuits/vga_bias.spice
.include ../fixture.spice
.option method=gear reltol=1e-4
.param vgv=0 vin=10m

* supplies and reference
VDD vdd 0 {vdd}
VBG vbg 0 1.2
XREF vbg ibias vdd 0 vga_iref

* bias, loops closed at this level
XB ibias vbn vbna vbgen vbota vcref vcmo vcmi trs trs cmb cmb vdd 0 vga_bias

* mixer source, 1 kohm differential, common mode from vcmo
VSP sp vcmo dc 0 ac 0.5 sin(0 {vin/4} 1Meg)
VSN sn vcmo dc 0 ac -0.5 sin(0 {-vin/4} 1Meg)
RSP sp inp 500
RSN sn inn 500

* control inputs
VG vgs 0 {vgv}
RG vgs vg 10k
VC vc vcref 0

* chain and load
XC inp inn outp outn vg vc vcref vbn vbna vdd 0 vga_core
CLP outp 0 1p
CLN outn 0 1p
RLD outp outn 50k

.control
set num_threads=1
* operating point at the low rail
op
let vgmax = v(vdd) - 0.1
set vgmax = "$&vgmax"
set vgmin = 0
* vg = 0 V keeps even segment 0, on the top of the ladder, off
let idd = -1e6*i(VDD)
echo "idd_ua = $&idd"
echo "vcmi = $&v(vcmi)"
echo "vcmo = $&v(vcmo)"
echo "vcref = $&v(vcref)"
let d = v(vcmo) - v(vcmi)
echo "vcmo_minus_vcmi_mv = $&d"
let c1 = (v(xc.o1p)+v(xc.o1n))/2 - v(vcmo)
let c2 = (v(xc.o2p)+v(xc.o2n))/2 - v(vcmo)
let c3 = (v(outp)+v(outn))/2 - v(vcmo)
echo "cm1_minus_vcmo = $&c1"
echo "cm2_minus_vcmo = $&c2"
echo "cm3_minus_vcmo = $&c3"
let vds_tail1 = v(xc.x1.sp)
let vds_tail2 = v(xc.x2.sp)
let vds_tail3 = v(xc.x3.sp)
echo "tail_vds_dc1 = $&vds_tail1"
echo "tail_vds_dc2 = $&vds_tail2"
echo "tail_vds_dc3 = $&vds_tail3"
let vgsp = v(inp) - v(xc.x1.sp)
echo "pair_vgs1 = $&vgsp"
let cq = @n.xc.x1.xd1.xm0.nsg13_lv_nmos[cgg] + @n.xc.x1.xd1.xma.nsg13_lv_nmos[cgg] + @n.xc.x1.xd1.xmb.nsg13_lv_nmos[cgg] + @n.xc.x1.xd1.xmc.nsg13_lv_nmos[cgg] + @n.xc.x1.xd1.xmd.nsg13_lv_nmos[cgg]
let cvg = 4e12*cq
echo "md_cgg_stage_pf_low = $&cvg"
let cbare = 4e12*@n.xc.x1.xd1.xmd.nsg13_lv_nmos[cgg]
echo "md_cgg_bare_stage_pf_low = $&cbare"
let ov1 = v(vg) - v(xc.x1.sp) - @n.xc.x1.xd1.xmd.nsg13_lv_nmos[vth]
let ov2 = v(vg) - v(xc.x2.sp) - @n.xc.x2.xd1.xmd.nsg13_lv_nmos[vth]
let ov3 = v(vg) - v(xc.x3.sp) - @n.xc.x3.xd1.xmd.nsg13_lv_nmos[vth]
echo "md_vov_low1 = $&ov1"
echo "md_vov_low2 = $&ov2"
echo "md_vov_low3 = $&ov3"
let gm1 = @n.xc.x1.xm1.nsg13_lv_nmos[gm]
let gm2 = @n.xc.x2.xm1.nsg13_lv_nmos[gm]
let gm3 = @n.xc.x3.xm1.nsg13_lv_nmos[gm]
let id1 = @n.xc.x1.xm1.nsg13_lv_nmos[ids]
let rl1 = (v(vdd)-v(xc.o1n))/(id1 + @n.xc.x1.xa2.nsg13_lv_nmos[ids])
let gmrl1 = gm1*rl1
let gmrl2 = gm2*rl1
let gmrl3 = gm3*rl1
let gmid1 = gm1/id1
let rlk = rl1/1000
let idu = id1*1e6
echo "rl_kohm = $&rlk"
echo "pair_id_ua = $&idu"
echo "pair_gmid = $&gmid1"
echo "gmrl1 = $&gmrl1"
echo "gmrl2 = $&gmrl2"
echo "gmrl3 = $&gmrl3"
let iaux = 1e6*(@n.xc.x1.xa1.nsg13_lv_nmos[ids] + @n.xc.x1.xa2.nsg13_lv_nmos[ids])
echo "aux_tail_ua = $&iaux"
let vsa = v(xc.x1.ap)
echo "aux_source = $&vsa"
let ro1 = 1/@n.xc.x1.xm1.nsg13_lv_nmos[gds]
echo "pair_ro = $&ro1"
echo "vbota = $&v(vbota)"

* gain against vg
ac lin 1 300k 300k
let g_low = db(v(outp)-v(outn))
echo "gain_min_db = $&g_low"
set glow = "$&g_low"
alterparam vgv = $vgmax
reset
op
let ov1 = v(vg) - v(xc.x1.sp) - @n.xc.x1.xd1.xmd.nsg13_lv_nmos[vth]
echo "md_vov_high1 = $&ov1"
let cq = @n.xc.x1.xd1.xm0.nsg13_lv_nmos[cgg] + @n.xc.x1.xd1.xma.nsg13_lv_nmos[cgg] + @n.xc.x1.xd1.xmb.nsg13_lv_nmos[cgg] + @n.xc.x1.xd1.xmc.nsg13_lv_nmos[cgg] + @n.xc.x1.xd1.xmd.nsg13_lv_nmos[cgg]
let cvg = 4e12*cq
echo "md_cgg_stage_pf_high = $&cvg"
let cbare = 4e12*@n.xc.x1.xd1.xmd.nsg13_lv_nmos[cgg]
echo "md_cgg_bare_stage_pf_high = $&cbare"
ac lin 1 300k 300k
let g_high = db(v(outp)-v(outn))
echo "gain_max_db = $&g_high"
set ghigh = "$&g_high"
let span = g_high - $glow
echo "span_db = $&span"
ac dec 20 10k 200Meg
let gd = db(v(outp)-v(outn))
meas ac g0 find gd at=100k
let g3 = g0 - 3
meas ac bw_hz when gd=g3 fall=1
let bw_mhz = bw_hz/1e6
echo "bw_mhz = $&bw_mhz"

* vg sweep
foreach f 0.2 0.35 0.5 0.6 0.7 0.8 0.9
 let vv = $vgmin + $f*($vgmax - $vgmin)
 set vv = "$&vv"
 alterparam vgv = $vv
 reset
 ac lin 1 300k 300k
 let gg = db(v(outp)-v(outn))
 echo "sweep vg $vv gain $&gg"
end

* auxiliary pair, stage 1 output shift at the low rail
alterparam vgv = $vgmin
reset
dc VC -0.3 0.3 0.1
let sh = v(xc.o1p)-v(xc.o1n)
print sh
let sh0 = sh[3]
let shp = (sh[6]-sh0)/0.3
let shm = (sh[0]-sh0)/(-0.3)
let shs = (sh[4]-sh[2])/0.2
echo "aux_shift_per_v_small = $&shs"
echo "aux_shift_per_v_p300 = $&shp"
echo "aux_shift_per_v_m300 = $&shm"

* 10 mV of mixer offset at maximum gain, correction found by a sweep of vc
alterparam vgv = $vgmax
reset
alter VSP dc = 0.005
alter VSN dc = -0.005
dc VC -0.9 0.9 0.005
let vod = v(outp)-v(outn)
let vnull = 9
meas dc vnull when vod=0 cross=1
let fnd = vnull lt 5
echo "aux_null_found = $&fnd"
echo "aux_null_vc_minus_vcref = $&vnull"
let vca = v(vcref)[0] + vnull
echo "aux_null_vc = $&vca"
alter VC dc = $&vnull
op
let vof = v(outp)-v(outn)
echo "aux_null_residual_out = $&vof"
let sh1 = @n.xc.x1.xa1.nsg13_lv_nmos[ids]/(@n.xc.x1.xa1.nsg13_lv_nmos[ids]+@n.xc.x1.xa2.nsg13_lv_nmos[ids])
let sh2 = @n.xc.x2.xa1.nsg13_lv_nmos[ids]/(@n.xc.x2.xa1.nsg13_lv_nmos[ids]+@n.xc.x2.xa2.nsg13_lv_nmos[ids])
let sh3 = @n.xc.x3.xa1.nsg13_lv_nmos[ids]/(@n.xc.x3.xa1.nsg13_lv_nmos[ids]+@n.xc.x3.xa2.nsg13_lv_nmos[ids])
let shmax = max(max(sh1,1-sh1),max(sh3,1-sh3))
echo "aux_share_at_null1 = $&sh1"
echo "aux_share_at_null2 = $&sh2"
echo "aux_share_at_null3 = $&sh3"
echo "aux_share_at_null_max = $&shmax"
let lin = shmax le 0.8
echo "aux_linear_at_null = $&lin"
let dia = 1e6*(@n.xc.x1.xa1.nsg13_lv_nmos[ids]-@n.xc.x1.xa2.nsg13_lv_nmos[ids])
echo "aux_diff_ua_at_null1 = $&dia"
let vtap = v(xc.x1.ap)
let vtan = v(xc.x1.an)
echo "aux_tail_vds_at_null1 = $&vtap $&vtan"
alter VSP dc = -0.005
alter VSN dc = 0.005
dc VC -0.9 0.9 0.005
let vod = v(outp)-v(outn)
let vnulln = 9
meas dc vnulln when vod=0 cross=1
let fnd = vnulln lt 5
echo "aux_null_neg_found = $&fnd"
echo "aux_null_neg_vc_minus_vcref = $&vnulln"
alter VSP dc = 0
alter VSN dc = 0
alter VC dc = 0

* input-referred noise at maximum gain, 1 MHz
noise v(outp,outn) VSP lin 1 1Meg 1Meg 1
let on = onoise_spectrum
set onv = "$&on"
ac lin 1 1Meg 1Meg
let g1m = abs(v(outp)-v(outn))
let innv = 1e9*$onv/g1m
echo "input_noise_nv = $&innv"

* input-referred noise at floor + 1.3 dB, 1 MHz, vg by bisection
let gbt = $glow + 1.3
set gbt = "$&gbt"
set lo = $vgmin
set hi = $vgmax
repeat 12
 let mid = ($lo + $hi)/2
 set mid = "$&mid"
 alter VG dc = $mid
 ac lin 1 300k 300k
 let g = db(v(outp)-v(outn))
 if g < $gbt
  set lo = $mid
 else
  set hi = $mid
 end
end
echo "noise_bottom_vg = $mid"
noise v(outp,outn) VSP lin 1 1Meg 1Meg 1
let on = onoise_spectrum
set onv = "$&on"
ac lin 1 1Meg 1Meg
let g1m = abs(v(outp)-v(outn))
let gdb = db(g1m)
let innv = 1e9*$onv/g1m
echo "noise_bottom_gain_db = $&gdb"
echo "input_noise_nv_bottom = $&innv"

* HD3 at 300 mVpp out, low rail
let amp = 0.3/10^($glow/20)
set amp = "$&amp"
alterparam vgv = $vgmin
alterparam vin = $amp
reset
tran 2n 9u 4u
let vo = v(outp)-v(outn)
let ph = 2*pi*1e6*time
let s1 = vo*sin(ph)
let c1 = vo*cos(ph)
let s3 = vo*sin(3*ph)
let c3 = vo*cos(3*ph)
let pv3 = v(outn)-v(xc.x3.sp)
let pv1 = v(xc.o1n)-v(xc.x1.sp)
meas tran vpp pp vo from=5u to=9u
meas tran a1 integ s1 from=5u to=9u
meas tran b1 integ c1 from=5u to=9u
meas tran a3 integ s3 from=5u to=9u
meas tran b3 integ c3 from=5u to=9u
meas tran tail1 min v(xc.x1.sp) from=5u to=9u
meas tran tail3 min v(xc.x3.sp) from=5u to=9u
meas tran pair3 min pv3 from=5u to=9u
meas tran pair1 min pv1 from=5u to=9u
let hd = 10*log10((a3^2+b3^2)/(a1^2+b1^2))
echo "hd3_min_dbc = $&hd"
echo "vpp_min = $&vpp"
echo "tail_vds_peak_min1 = $&tail1"
echo "tail_vds_peak_min3 = $&tail3"
echo "pair_vds_peak_min1 = $&pair1"
echo "pair_vds_peak_min3 = $&pair3"

* HD3 at 300 mVpp out, high rail
let amp = 0.3/10^($ghigh/20)
set amp = "$&amp"
alterparam vgv = $vgmax
alterparam vin = $amp
reset
tran 2n 9u 4u
let vo = v(outp)-v(outn)
let ph = 2*pi*1e6*time
let s1 = vo*sin(ph)
let c1 = vo*cos(ph)
let s3 = vo*sin(3*ph)
let c3 = vo*cos(3*ph)
let pv3 = v(outn)-v(xc.x3.sp)
let pv1 = v(xc.o1n)-v(xc.x1.sp)
meas tran vpp pp vo from=5u to=9u
meas tran a1 integ s1 from=5u to=9u
meas tran b1 integ c1 from=5u to=9u
meas tran a3 integ s3 from=5u to=9u
meas tran b3 integ c3 from=5u to=9u
meas tran tail1 min v(xc.x1.sp) from=5u to=9u
meas tran tail3 min v(xc.x3.sp) from=5u to=9u
meas tran pair3 min pv3 from=5u to=9u
meas tran pair1 min pv1 from=5u to=9u
let hd = 10*log10((a3^2+b3^2)/(a1^2+b1^2))
echo "hd3_max_dbc = $&hd"
echo "vpp_max = $&vpp"
echo "tail_vds_peak_max1 = $&tail1"
echo "tail_vds_peak_max3 = $&tail3"
echo "pair_vds_peak_max1 = $&pair1"
echo "pair_vds_peak_max3 = $&pair3"

.endc
.end
