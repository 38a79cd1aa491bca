Offset loop block bench: OTA offset, gm and gain, vcref replica, integrator C-V and leakage
.param vdd=1.2
.param vcm={vdd-0.40}
.include ../../circuits/vga_ota.spice
.include ../../circuits/vga_dcoc.spice

VDD vdd 0 {vdd}
VCM vcm 0 {vcm}

* vbota, bench only: 6 nA into one unit diode
IBOTA vdd vbota 6n
XMB vbota vbota 0 0 sg13_lv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* vcref replica
XREP vcm vcm vcref vcref vbota vdd 0 vga_ota

* unity-gain follower for the input offset
XFOL vcm vfol vfol mgfol vbota vdd 0 vga_ota

* transconductance and output conductance, out held at vcref
VIN vgp vcm dc 0 ac 0
XGM vgp vcm vgo mggm vbota vdd 0 vga_ota
VOUT vgo vcrefh dc 0 ac 0
VHOLD vcrefh 0 0.9

* block on its own supply, inputs at the common mode, vc held
VDDB vddb 0 {vdd}
VVC vc 0 0.9
XDUT vcm vcm vc vbota vddb 0 vga_dcoc

* copy of the integrating capacitor for C-V and gate current
VCAP vcap 0 0.9
XCAP 0 vcap 0 0 sg13_hv_nmos w=20u l=20u ng=1 m=12 ad=6.8p as=6.8p pd=40.68u ps=40.68u

.option method=gear reltol=1e-4
.control
set num_threads=1
op
let vcref0 = v(vcref)
let follower_vos_mv = (v(vfol) - v(vcm))*1000
echo "vcref = $&vcref0"
echo "follower_vos_mv = $&follower_vos_mv"
set vref = $&vcref0
let vddv = v(vdd)
set vdd_s = $&vddv

* hold the gm output and vc at vcref
alter VHOLD dc = $vref
alter VVC dc = $vref
op
let idd_dcoc_na = -i(VDDB)*1e9
echo "idd_dcoc_na = $&idd_dcoc_na"
let iout = i(VOUT)
set iout_s = $&iout

alter VIN ac = 1
ac lin 1 10 10
let gm = mag(i(VOUT))
set gm_s = $&gm
alter VIN ac = 0
alter VOUT ac = 1
ac lin 1 10 10
let gout = mag(i(VOUT))
let gm_us = $gm_s*1e6
let gout_ns = gout*1e9
let ota_gain_db = 20*log10($gm_s/gout)
let ota_vos_mv = -$iout_s/$gm_s*1000
echo "gm_us = $&gm_us"
echo "ota_vos_mv = $&ota_vos_mv"
echo "gout_ns = $&gout_ns"
echo "ota_gain_db = $&ota_gain_db"
alter VOUT ac = 0

* integrator C and gate current over the vc range
alter VCAP ac = 1
foreach dv -0.3 -0.2 0 0.2 0.3
  let vnow = $vref + $dv
  if vnow > $vdd_s
    let vnow = $vdd_s
  end
  set vset = $&vnow
  alter VCAP dc = $vset
  op
  let ig = -i(VCAP)*1e12
  set ig_now = $&ig
  ac lin 1 100 100
  let c_pf = -imag(i(VCAP))/(2*pi*100)*1e12
  let c_ratio = c_pf/(4.6e-3*4800)
  echo "cap at vcref $dv V: vc = $vset c_pf = $&c_pf c_ratio = $&c_ratio ig_pa = $ig_now"
end
alter VCAP dc = $vref
op
let cap_ig_pa = -i(VCAP)*1e12
echo "cap_ig_pa = $&cap_ig_pa"
ac lin 1 100 100
let cap_pf = -imag(i(VCAP))/(2*pi*100)*1e12
echo "cap_pf = $&cap_pf"
.endc
.end
