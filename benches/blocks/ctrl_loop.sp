vga_ctrl conductance servo loop gain, Tian probe between vg and vgr
.include ../../circuits/vga_ctrl.spice

* supplies and bench stand-ins for vga_bias
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
ibg vdd vbgen 10u
XGEN vbgen vbgen 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
vcm vcmo 0 {vdd-0.40}
.param vc=0.5
vsrc vs 0 {vc}
rsrc vs vctrl 10k

* probe: series voltage source and shunt current source at the break
.param va=0 ia=0
vpr vgr vg dc 0 ac {va}
ipr 0 vg dc 0 ac {ia}
XDUT vctrl vg vgr vcmo vbgen vdd 0 vga_ctrl

* the twelve stage quarters on vg, terminals at the stage source voltage
XRL vddb pd 0 rsil w=1u l=760u b=0
XPAIR pd vcmo vsrc 0 sg13_lv_nmos w=56u l=0.18u ng=12 ad=8.1p as=9.5p pd=6.3u ps=7.3u
itail vsrc 0 75u
X1 vsrc vsrc vg 0 vga_degen
X2 vsrc vsrc vg 0 vga_degen
X3 vsrc vsrc vg 0 vga_degen
X4 vsrc vsrc vg 0 vga_degen
X5 vsrc vsrc vg 0 vga_degen
X6 vsrc vsrc vg 0 vga_degen
X7 vsrc vsrc vg 0 vga_degen
X8 vsrc vsrc vg 0 vga_degen
X9 vsrc vsrc vg 0 vga_degen
X10 vsrc vsrc vg 0 vga_degen
X11 vsrc vsrc vg 0 vga_degen
X12 vsrc vsrc vg 0 vga_degen
* wire to three stages
cwire vg 0 30f

.option method=gear reltol=1e-4
.control
set num_threads=1
let pmmin = 360
setplot const
foreach v 0.5 0.7 0.85 1.0
  alterparam vc = $v
  alterparam va = 1
  alterparam ia = 0
  reset
  ac dec 20 10 1g
  let vx1 = v(vg)
  let vy1 = v(vgr)
  set first = $curplot
  alterparam va = 0
  alterparam ia = 1
  reset
  ac dec 20 10 1g
  let iy2 = -i(vpr)
  let ix2 = 1 - iy2
  let tv = -{$first}.vx1/{$first}.vy1
  let ti = ix2/iy2
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180*cph(t)/pi
  meas ac fu when tdb=0
  meas ac ph find tph at=fu
  let pm = 180 + ph
  let t0 = tdb[0]
  let fu_mhz = fu/1e6
  echo "vctrl $v : loop_dc_db $&t0 fu_mhz $&fu_mhz pm_deg $&pm"
  if pm < pmmin
    let pmmin = pm
  end
  destroy all
end
echo "pm_deg = $&pmmin"
.endc
.end
