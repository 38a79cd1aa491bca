vga_servo calibration bench: operating balance against the calibration threshold, decision time
.param vcm=0.80
* out at the bottom of the law (vctrl 0.2 V gives vg of 0.21 to 0.23 V over the corners)
.param vgbot=0.22
.include ../../circuits/vga_servo.spice
.include ../../circuits/vga_bias.spice
.include ../fixture.spice
.option method=gear reltol=1e-4

* gate ladder source of vga_stage, four of them on out
.subckt ladder vg vbn vdd vss
XLN1 lpb vbn ln1 vss sg13_lv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XLN2 ln1 vbn ln2 vss sg13_lv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XLN3 ln2 vbn ln3 vss sg13_lv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XLN4 ln3 vbn vss vss sg13_lv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XLPD lpb lpb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XLP1 g0 lpb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XLP2 g0 lpb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRL1 g0 ga vss rsil w=0.5u l=3120u b=0
XRL2 ga gb vss rsil w=0.5u l=3120u b=0
XRL3 gb gc vss rsil w=0.5u l=3120u b=0
XRL4 gc vg vss rsil w=0.5u l=3120u b=0
.ends ladder

* supplies: the servo on its own, the ladders and the bias apart
VDDS vdds 0 {vdd}
VDD vdd 0 {vdd}

* bias with its loops closed, for vbgen and vbn
VBG vbg 0 1.2
XREF vbg ibias vdd 0 vga_iref
XB ibias vbn vbna vbgen vbota vcref vcmo vcmi trs trs cmb cmb vdd 0 vga_bias

* inputs
* inn1 = cm - (thr + error) + kfb (out - vgset): kfb = 1 closes the loop on out (operation), kfb = 0 leaves
* the input difference inp1 - inn1 at thr + error (calibration)
.param kfb=1 calv=0 thr=0 e1=0.1m e2=0.1m hold=2u
VCM cm 0 {vcm}
VTHR cm th {thr}
VERR th base dc 0 pwl(0 {e1} 7u {e1} 7.01u {e2})
VSET vgset 0 {vgbot}
EFB inn1 base out vgset {kfb}

* control inputs
* calrst: 2 us of reset, a decision on e1 until 7 us, then e2 with a reset of hold and its decision
VCAL cal 0 {calv}
VCHI calhi 0 0
VRST calrst 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.01u 0 7u 0 7.01u {vdd} {7u+hold} {vdd} {7.01u+hold} 0)

XDUT cm inn1 cm cm out vbgen vbn cal calhi calrst calout vdds 0 vga_servo

* ladders, through an ammeter, and the extra current of up to seven ladders
XL1 lad vbn vdd 0 ladder
XL2 lad vbn vdd 0 ladder
XL3 lad vbn vdd 0 ladder
XL4 lad vbn vdd 0 ladder
VLAD lad out 0
ILX vdd out 0

* load: the MD gates and the wire, calout into a logic input
CLD out 0 2p
CWR out 0 20f
CLO calout 0 5f

.control
set num_threads=1

* operation at the bottom of the law, four ladders
op
let vddn = v(vdd)
let half = vddn/2
let vtop = vddn - 0.12
set vdd_s = "$&vddn"
set half_s = "$&half"
set vtop_s = "$&vtop"
let bal = 1000*(v(cm) - v(inn1))
let ilad = 1e6*i(vlad)
let drop = 1000*(v(out) - v(xdut.drive))
let idd = -1e6*i(vdds)
let i6 = 1e6*@n.xdut.xm6.nsg13_lv_nmos[ids]
echo "balance_mv = $&bal"
echo "ladder_ua = $&ilad"
echo "switch_drop_mv = $&drop"
echo "idd_normal_ua = $&idd"
echo "xm6_normal_ua = $&i6"
echo "op normal out = $&v(out) n1 = $&v(xdut.n1) drive = $&v(xdut.drive) compare = $&v(xdut.compare) calout = $&v(calout) dummy = $&v(xdut.dummy) vbn = $&v(vbn) vcmo = $&v(vcmo)"
let ixa = 26e-6 - i(vlad)
set bal_s = "$&bal"
set ix_s = "$&ixa"

* seven ladders' worth (26 uA) into out
alter ilx dc = $ix_s
op
let bal26 = 1000*(v(cm) - v(inn1))
let drop26 = 1000*(v(out) - v(xdut.drive))
let i6 = 1e6*@n.xdut.xm6.nsg13_lv_nmos[ids]
echo "balance_26ua_mv = $&bal26"
echo "switch_drop_26ua_mv = $&drop26"
echo "xm6_26ua_ua = $&i6"
alter ilx dc = 0

* mid-rail, where both halves of the output switch are weakest, with 26 uA
let vmid = $vdd_s/2
set vmid_s = "$&vmid"
alter vset dc = $vmid_s
op
let ixa = 26e-6 - i(vlad)
set ix_s = "$&ixa"
alter ilx dc = $ix_s
op
let dropmid = 1000*(v(out) - v(xdut.drive))
echo "switch_drop_mid_26ua_mv = $&dropmid"
alter ilx dc = 0

* top of the law, vdd - 0.12 V
alter vset dc = $vtop_s
op
let baltop = 1000*(v(cm) - v(inn1))
let iladtop = 1e6*i(vlad)
let droptop = 1000*(v(out) - v(xdut.drive))
echo "balance_top_mv = $&baltop"
echo "ladder_top_ua = $&iladtop"
echo "switch_drop_top_mv = $&droptop"

* calibration, hold at the bottom, reset released: the input difference at which calout flips
alterparam kfb = 0
alterparam calv = $vdd_s
reset
dc vthr -6m 6m 20u
meas dc thr0 when v(calout)=$half_s
let lo = thr0 - 30u
let hi = thr0 + 30u
set lo_s = "$&lo"
set hi_s = "$&hi"
dc vthr $lo_s $hi_s 0.25u
meas dc thr when v(calout)=$half_s
meas dc drive_trip find v(xdut.drive) when v(xdut.compare)=$half_s
set trip_s = "$&drive_trip"
let thr_mv = 1000*thr
echo "threshold_mv = $&thr_mv"
let d = thr_mv - $bal_s
echo "threshold_minus_balance_mv = $&d"
let dabs = abs(d)
echo "threshold_balance_abs_mv = $&dabs"
set thr_s = "$&thr"
alterparam thr = $thr_s
reset
op
let idd = -1e6*i(vdds)
let i6 = 1e6*@n.xdut.xm6.nsg13_lv_nmos[ids]
let ihold = 1e6*i(vlad)
let idummy = -1e6*(@n.xdut.xdp1.nsg13_lv_pmos[ids] + @n.xdut.xdp2.nsg13_lv_pmos[ids] + @n.xdut.xdp3.nsg13_lv_pmos[ids] + @n.xdut.xdp4.nsg13_lv_pmos[ids] + @n.xdut.xdp5.nsg13_lv_pmos[ids] + @n.xdut.xdp6.nsg13_lv_pmos[ids] + @n.xdut.xdp7.nsg13_lv_pmos[ids] + @n.xdut.xdp8.nsg13_lv_pmos[ids])
echo "xm6_cal_ua = $&i6"
echo "dummy_ua = $&idummy"
echo "hold_ua = $&ihold"
echo "op cal out = $&v(out) n1 = $&v(xdut.n1) drive = $&v(xdut.drive) compare = $&v(xdut.compare) dummy = $&v(xdut.dummy) calout = $&v(calout)"

* the reset level of drive against its trip point
alter vrst dc = $vdd_s
op
let above = 1000*($trip_s - v(xdut.drive))
echo "trip_above_reset_mv = $&above"
echo "op reset n1 = $&v(xdut.n1) drive = $&v(xdut.drive) compare = $&v(xdut.compare) calout = $&v(calout)"

* decisions from thr + e1, inputs settled; the time runs from the fall of calrst to calout at vdd/2
* calout rests low through a reset, so at -0.1 mV it must stay low; 99 us stands for no crossing
save v(calout) v(xdut.drive) v(xdut.n1) v(xdut.compare) v(calrst) v(xdut.da) vdds#branch
alterparam e1 = 0.1m
alterparam e2 = 0.1m
reset
tran 5n 7u 0 5n
let t_up = 101.01e-6
meas tran t_up when v(calout)=$half_s rise=1 td=2.01u
meas tran i_reset avg vdds#branch from=1u to=2u
let t_us = (t_up - 2.01u)*1e6
let i_ua = -1e6*i_reset
echo "decision_pos_us = $&t_us"
echo "idd_cal_ua = $&i_ua"
wrdata decision_pos.txt v(calout) v(xdut.drive) v(xdut.n1) v(xdut.compare) v(xdut.da)
alterparam e1 = -0.1m
alterparam e2 = -0.1m
reset
tran 5n 7u 0 5n
meas tran c_max max v(calout) from=2.01u to=7u
echo "calout_max_neg_v = $&c_max"
wrdata decision_neg.txt v(calout) v(xdut.drive) v(xdut.n1) v(xdut.compare) v(xdut.da)

* after a decision on 10 mV of the other sign, the error changes as calrst rises and the reset lasts 2 us
* (as every decision) or 60 us (long enough for the first stage's mirror to follow the new input); the
* figures carry the reset length in us
foreach hd 2 60
  alterparam hold = {$hd}u
  alterparam e1 = -10m
  alterparam e2 = 0.1m
  reset
  let tstop = ($hd + 12.01)*1e-6
  let release = ($hd + 7.01)*1e-6
  let wend = ($hd + 12)*1e-6
  set tstop_s = "$&tstop"
  set release_s = "$&release"
  set wend_s = "$&wend"
  tran 5n $tstop_s 0 5n
  let t_up = $release_s + 99e-6
  meas tran t_up when v(calout)=$half_s rise=1 td=$release_s
  meas tran c_end find v(calout) at=$wend_s
  let t_us = (t_up - $release_s)*1e6
  echo "decision_pos_after_large_reset{$hd}_us = $&t_us"
  echo "calout_end_pos_after_large_reset{$hd}_v = $&c_end"
  wrdata after_neg_hold{$hd}.txt v(calout) v(xdut.drive) v(xdut.n1) v(xdut.compare) v(xdut.da)
  alterparam e1 = 10m
  alterparam e2 = -0.1m
  reset
  tran 5n $tstop_s 0 5n
  meas tran c_max max v(calout) from=$release_s to=$wend_s
  meas tran c_reset find v(calout) at=$release_s
  echo "calout_max_neg_after_large_reset{$hd}_v = $&c_max"
  echo "calout_reset_after_large_reset{$hd}_v = $&c_reset"
  wrdata after_pos_hold{$hd}.txt v(calout) v(xdut.drive) v(xdut.n1) v(xdut.compare) v(xdut.da)
end
.endc
.end
