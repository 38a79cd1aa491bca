vga_servo block bench: DC gain, output range, offset, supply current and loop margin
.param vdd=1.2
.param vcm=0.80
.param beta=0 cl=2p va=0 vac=1
* full=0 stops after the operating point, for the offset over mismatch samples
.param full=1
.include ../../circuits/vga_servo.spice
.include ../fixture.spice
.option method=gear reltol=1e-4

* supplies, the amplifier on its own
VDD vdd 0 {vdd}
VDDA vdda 0 {vdd}
VFULL full 0 {full}

* vbgen stand-in: the V/R reference current into the generator diode
VBG vbg 0 1.2
XREF vbg vbgen vdd 0 vga_iref
XGEN vbgen vbgen 0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* inputs at the common mode, inn1 and inp2 fed back from out as from the replica outputs
* cal, calhi and calrst low: the servo as it runs in operation (servo_cal checks the calibration mode)
VCM cm 0 {vcm}
XDUT cm inn1 inp2 cm out vbgen 0 0 0 0 calout vdda 0 vga_servo

* DC loop through a large inductor, VSH sets where out settles (out = vcm + VSH)
VSH out outdc 0
LDC outdc inx 1e9
* AC path: a voltage probe at out, then beta split in antiphase over inn1 and inp2 as the replica's outp and
* outn, each through the replica's load resistance
VPR outr out dc 0 ac {va}
EFBP fbp 0 outr 0 {beta/2}
EFBN fbn 0 outr 0 {-beta/2}
VAC acn fbp dc 0 ac {vac}
CAC acn inx 1
RSRC inx inn1 5.3k
LDN cm iny 1e9
CACN fbn iny 1
RSRN iny inp2 5.3k

* load: the MD gates, and the wire
CLD out 0 {cl}
CWR out 0 20f

.control
set num_threads=1
op
let vddn = v(vdd)
let vcmn = v(cm)
let fullv = v(full)
set vdd_s = "$&vddn"
set vcm_s = "$&vcmn"

* offset in unity feedback and the supply current
let vos_mv = (v(out) - v(cm))*1000
let idd_ua = -i(vdda)*1e6
echo "vos_mv = $&vos_mv"
echo "idd_ua = $&idd_ua"
echo "op vbp = $&v(xdut.vbp) vcp = $&v(xdut.vcp) fa = $&v(xdut.fa) fb = $&v(xdut.fb) n1 = $&v(xdut.n1) da = $&v(xdut.da) ta = $&v(xdut.ta) vb7 = $&v(xdut.vb7)"
if fullv < 0.5
  quit
end
setplot const
let vddv = $vdd_s
let vcmv = $vcm_s

* open-loop DC gain against the output level, 0.1 Hz with the loop held by the inductor
let lo = 0
let hi = 0
let gmid = 0
let gtop = 0
let g035 = 0
let vset = 0.20
let vend = vddv - 0.04
while vset <= vend
  let shift = vset - vcmv
  set shift_s = "$&shift"
  alter vsh dc = $shift_s
  op
  let vo = v(out)
  set vo_s = "$&vo"
  ac lin 1 0.1 0.1
  let gdb = db(v(out)/v(inn1))
  set g_s = "$&gdb"
  setplot const
  let gnow = $g_s
  let vonow = $vo_s
  if gnow >= 60
    if lo = 0
      let lo = vonow
    end
    let hi = vonow
  end
  if abs(vonow - 0.5) < 0.005
    let gmid = gnow
  end
  if abs(vonow - (vddv - 0.12)) < 0.005
    let gtop = gnow
  end
  if abs(vonow - 0.35) < 0.005
    let g035 = gnow
  end
  echo "out $vo_s gain_db $g_s"
  let vset = vset + 0.01
end
echo "gain_db_mid = $&gmid"
echo "gain_db_top = $&gtop"
echo "gain_db_035 = $&g035"
echo "out_low_v = $&lo"
echo "out_high_v = $&hi"
let headroom = vddv - hi
echo "out_top_headroom_v = $&headroom"

* loop margin at out = 0.6 V by voltage injection: the driven side of the probe is the ideal beta source,
* whose input draws no current, so the voltage ratio alone is the loop gain
let shift = 0.6 - vcmv
set shift_s = "$&shift"
alter vsh dc = $shift_s
alterparam vac = 0
alterparam va = 1
let pmmin = 360
foreach cload 2e-12 8e-12
  foreach b 1 0.3 0.1 0.05
    alterparam cl = $cload
    alterparam beta = $b
    reset
    alter vsh dc = $shift_s
    ac dec 20 10 1g
    let t = -v(out)/v(outr)
    let tdb = db(t)
    let tph = 180*cph(t)/pi
    let t0 = tdb[0]
    set tname = loop_c{$cload}_b{$b}.txt
    wrdata $tname t v(xdut.n1) v(xdut.fa) v(xdut.fb) v(xdut.da) v(inn1) v(out) v(inp2) v(xdut.ta) v(xdut.tb)
    meas ac fu when tdb=0
    meas ac ph find tph at=fu
    meas ac fulast when tdb=0 cross=last
    meas ac phlast find tph at=fulast
    let pm = 180 + ph
    let pmlast = 180 + phlast
    if pmlast < pm
      let pm = pmlast
    end
    let fu_khz = fu/1e3
    let fulast_khz = fulast/1e3
    meas ac f180 when tph=-180 cross=1
    meas ac g180 find tdb at=f180
    let gm_db = -g180
    echo "pm_deg_c{$cload}_b{$b} = $&pm"
    echo "fu_khz_c{$cload}_b{$b} = $&fu_khz"
    echo "fu_last_khz_c{$cload}_b{$b} = $&fulast_khz"
    echo "gain_margin_db_c{$cload}_b{$b} = $&gm_db"
    echo "loop_dc_db_c{$cload}_b{$b} = $&t0"
    set pm_s = "$&pm"
    setplot const
    let pmnow = $pm_s
    if pmnow < pmmin
      let pmmin = pmnow
    end
  end
end
echo "pm_min_deg = $&pmmin"
.endc
.end
