* HD3 of the chain against gain, vg forced, vc tied to vcref
.include ../../circuits/vga_core.spice
.include ../../circuits/vga_bias.spice
.include ../fixture.spice
.option method=gear reltol=1e-4
.param vgv=0.15 vin=10m

* supplies and reference
VDD vdd 0 {vdd}
VBG vbg 0 1.2
XREF vbg ibias vdd 0 vga_iref

* bias
XB ibias vbn vbna vbgen vbota vcref vcmo vcmi trs trs cmb cmb vdd 0 vga_bias

* mixer source, 1 kohm differential, common mode from vcmo
VSP sp vcmo dc 0 ac 0.5 sin(0 {vin/2} 1Meg)
VSN sn vcmo dc 0 ac -0.5 sin(0 {-vin/2} 1Meg)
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
op
let vgmax = v(vdd) - 0.1
set vgmax = "$&vgmax"

* floor and ceiling
* The floor is taken at vg = 0 V, where even segment 0 on the top of the ladder is off.
alter VG dc = 0
ac lin 1 300k 300k
let g = db(v(outp)-v(outn))
set gfloor = "$&g"
echo "floor_db = $gfloor"
alter VG dc = $vgmax
ac lin 1 300k 300k
let g = db(v(outp)-v(outn))
set gtop = "$&g"
echo "ceiling_db = $gtop"
let gb = $gfloor + 1.3
set gbottom = "$&gb"
let gb1 = $gfloor + 1
set gb1 = "$&gb1"
let gb2 = $gfloor + 2
set gb2 = "$&gb2"

* chain gain against vg in 20 mV steps, ladder step dV of stage 1
foreach vsw 0.00 0.02 0.04 0.06 0.08 0.10 0.12 0.14 0.16 0.18 0.20 0.22 0.24 0.26 0.28 0.30 0.32 0.34 0.36 0.38 0.40 0.42 0.44 0.46 0.48 0.50 0.52 0.54 0.56 0.58 0.60 0.62 0.64 0.66 0.68 0.70 0.72 0.74 0.76 0.78 0.80 0.82 0.84 0.86 0.88 0.90 0.92 0.94 0.96 0.98 1.00 1.02 1.04 1.06 1.08 1.10 1.12 1.14 1.16 1.18 1.20 1.22
 if $vsw le $vgmax
  alter VG dc = $vsw
  op
  let dvl = (v(xc.x1.g0) - v(vg))/4
  set dvl = "$&dvl"
  set vgn = "$&v(vg)"
  ac lin 1 300k 300k
  let g = db(v(outp)-v(outn))
  echo "law vg_source $vsw vg $vgn gain_db $&g ladder_dv $dvl"
 end
end

* vg for each chain gain, bisection of ten steps
set targets = ( 0 5 10 15 20 25 30 35 40 )
foreach t $targets
 set lo = 0
 set hi = $vgmax
 repeat 10
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alter VG dc = $mid
  ac lin 1 300k 300k
  let g = db(v(outp)-v(outn))
  if g < $t
   set lo = $mid
  else
   set hi = $mid
  end
 end
 let vf = ($lo + $hi)/2
 echo "vg_at_gain $t = $&vf"
end

* HD3 at 300 mVpp out: floor, law bottom, every 4 dB and the top
* -100 stands for the floor (vg 0 V), 100 for the top (vg = vdd - 0.1 V)
set points = ( -100 $gb1 $gbottom $gb2 4 8 12 16 20 24 28 32 36 40 100 )
foreach t $points
 set vv = 0
 if $t > 50
  set vv = $vgmax
 end
 if $t > -50
  if $t < 50
   set lo = 0
   set hi = $vgmax
   repeat 10
    let mid = ($lo + $hi)/2
    set mid = "$&mid"
    alter VG dc = $mid
    ac lin 1 300k 300k
    let g = db(v(outp)-v(outn))
    if g < $t
     set lo = $mid
    else
     set hi = $mid
    end
   end
   let vf = ($lo + $hi)/2
   set vv = "$&vf"
  end
 end
 alter VG dc = $vv
 op
 let vgn = v(vg)
 let dvq = (v(xc.x1.g0) - v(vg))/4
 let tsd = v(vdd) - v(xc.x1.g0)
 set vgn = "$&vgn"
 set dvq = "$&dvq"
 set tsd = "$&tsd"
 ac lin 1 1Meg 1Meg
 let g = db(v(outp)-v(outn))
 set gnow = "$&g"
 let amp = 0.3/10^(g/20)
 set amp = "$&amp"
 let ap = $amp/4
 let an = -$amp/4
 alter @VSP[sin] = [ 0 $&ap 1Meg ]
 alter @VSN[sin] = [ 0 $&an 1Meg ]
 save v(outp) v(outn) v(xc.o1p) v(xc.o1n) v(xc.o2p) v(xc.o2n) v(xc.x1.sp) v(xc.x1.sn) v(xc.x2.sp) v(xc.x2.sn) v(xc.x3.sp) v(xc.x3.sn) v(inp) v(inn)
 save @n.xc.x1.xm1.nsg13_lv_nmos[ids] @n.xc.x3.xm1.nsg13_lv_nmos[ids]
 save @n.xc.x1.xd1.xm0.nsg13_lv_nmos[ids] @n.xc.x1.xd1.xma.nsg13_lv_nmos[ids] @n.xc.x1.xd1.xmb.nsg13_lv_nmos[ids] @n.xc.x1.xd1.xmc.nsg13_lv_nmos[ids] @n.xc.x1.xd1.xmd.nsg13_lv_nmos[ids]
 save @n.xc.x3.xd1.xm0.nsg13_lv_nmos[ids] @n.xc.x3.xd1.xma.nsg13_lv_nmos[ids] @n.xc.x3.xd1.xmb.nsg13_lv_nmos[ids] @n.xc.x3.xd1.xmc.nsg13_lv_nmos[ids] @n.xc.x3.xd1.xmd.nsg13_lv_nmos[ids]
 tran 2n 7u 3u
 let vo = v(outp)-v(outn)
 let ph = 2*pi*1e6*time
 let s1 = vo*sin(ph)
 let c1 = vo*cos(ph)
 let s3 = vo*sin(3*ph)
 let c3 = vo*cos(3*ph)
 meas tran vpp pp vo from=3u to=7u
 meas tran a1 integ s1 from=3u to=7u
 meas tran b1 integ c1 from=3u to=7u
 meas tran a3 integ s3 from=3u to=7u
 meas tran b3 integ c3 from=3u to=7u
 let hd = 10*log10((a3^2+b3^2)/(a1^2+b1^2))

* smallest pair and tail Vds over the three stages
 let pa = min(v(xc.o1n)-v(xc.x1.sp), v(xc.o1p)-v(xc.x1.sn))
 let pb = min(v(xc.o2n)-v(xc.x2.sp), v(xc.o2p)-v(xc.x2.sn))
 let pc = min(v(outn)-v(xc.x3.sp), v(outp)-v(xc.x3.sn))
 meas tran p1 min pa from=3u to=7u
 meas tran p2 min pb from=3u to=7u
 meas tran p3 min pc from=3u to=7u
 let pmin = min(min(p1,p2),p3)
 let ta = min(v(xc.x1.sp), v(xc.x1.sn))
 let tb = min(v(xc.x2.sp), v(xc.x2.sn))
 let tc = min(v(xc.x3.sp), v(xc.x3.sn))
 meas tran t1 min ta from=3u to=7u
 meas tran t2 min tb from=3u to=7u
 meas tran t3 min tc from=3u to=7u
 let tmin = min(min(t1,t2),t3)

* segment shares of one quarter's current at the degeneration peak
 let d3 = v(xc.x3.sp)-v(xc.x3.sn)
 let d1 = v(xc.x1.sp)-v(xc.x1.sn)
 meas tran d3max max d3 from=3u to=7u
 meas tran d1max max d1 from=3u to=7u
 let th3 = 0.999*d3max
 let th1 = 0.999*d1max
 meas tran tp3 when d3=th3 cross=1 from=3u
 meas tran tp1 when d1=th1 cross=1 from=3u
 let iq3 = (@n.xc.x3.xm1.nsg13_lv_nmos[ids] - mean(@n.xc.x3.xm1.nsg13_lv_nmos[ids]))/4
 let iq1 = (@n.xc.x1.xm1.nsg13_lv_nmos[ids] - mean(@n.xc.x1.xm1.nsg13_lv_nmos[ids]))/4
 meas tran q3 find iq3 at=tp3
 meas tran q1 find iq1 at=tp1
 meas tran s30 find @n.xc.x3.xd1.xm0.nsg13_lv_nmos[ids] at=tp3
 meas tran s3a find @n.xc.x3.xd1.xma.nsg13_lv_nmos[ids] at=tp3
 meas tran s3b find @n.xc.x3.xd1.xmb.nsg13_lv_nmos[ids] at=tp3
 meas tran s3c find @n.xc.x3.xd1.xmc.nsg13_lv_nmos[ids] at=tp3
 meas tran s3d find @n.xc.x3.xd1.xmd.nsg13_lv_nmos[ids] at=tp3
 meas tran s10 find @n.xc.x1.xd1.xm0.nsg13_lv_nmos[ids] at=tp1
 meas tran s1a find @n.xc.x1.xd1.xma.nsg13_lv_nmos[ids] at=tp1
 meas tran s1b find @n.xc.x1.xd1.xmb.nsg13_lv_nmos[ids] at=tp1
 meas tran s1c find @n.xc.x1.xd1.xmc.nsg13_lv_nmos[ids] at=tp1
 meas tran s1d find @n.xc.x1.xd1.xmd.nsg13_lv_nmos[ids] at=tp1
 let h30 = 100*s30/q3
 let h3a = 100*s3a/q3
 let h3b = 100*s3b/q3
 let h3c = 100*s3c/q3
 let h3d = 100*s3d/q3
 let h10 = 100*s10/q1
 let h1a = 100*s1a/q1
 let h1b = 100*s1b/q1
 let h1c = 100*s1c/q1
 let h1d = 100*s1d/q1
 echo "point $t vg $vv gain_db $gnow vpp $&vpp hd3_dbc $&hd pair_vds_min $&pmin tail_vds_min $&tmin"
 echo "share_pct_stage3 $t seg0 $&h30 a $&h3a b $&h3b b2 $&h3c c $&h3d"
 echo "share_pct_stage1 $t seg0 $&h10 a $&h1a b $&h1b b2 $&h1c c $&h1d"
end

.endc
.end
