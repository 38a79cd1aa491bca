Offset loop block bench: OTA offset, gm, gain and output range, vcref, integrator C-V and leakage, start-up
.param vdd=1.2
.include ../../circuits/vga_bias.spice
.include ../fixture.spice
.include ../../circuits/vga_dcoc.spice
.include ../../circuits/vga_ota.spice
.option method=gear reltol=1e-4

* supplies and reference
VDD vdd 0 {vdd}
VBG vbg 0 1.2
XREF vbg ibias vdd 0 vga_iref

* bias, loops closed at this level, gives vbota, vcref and vcmo
XB ibias vbn vbna vbgen vbota vcref vcmo vcmi trs trs cmb cmb vdd 0 vga_bias

* unity-gain follower for the input offset
XFOL vcmo vfol vfol vbota vdd 0 vga_ota

* transconductance and output conductance, out held at vcref
VIN vgp vcmo dc 0 ac 0
XGM vgp vcmo vgo vbota vdd 0 vga_ota
EHOLD vhold 0 vcref 0 1
VOUT vgo vhold dc 0 ac 0

* output range: a bench loop sets the input that nulls the output current at each held output voltage
XRNG vrp vcmo vro vbota vdd 0 vga_ota
VRO vro vrh 0
VRH vrh 0 0.95
HRNG vrp vcmo VRO 1e9

* block on its own supply, inputs at the common mode, vc held at vcref
VDDB vddb 0 {vdd}
EVC vc 0 vcref 0 1
XDUT vcmo vcmo vc vbota vddb 0 vga_dcoc

* copy of the integrating capacitor for C-V and gate current
VCAP vcap 0 0.9
XCAP 0 vcap 0 0 sg13_hv_nmos w=20u l=20u ng=1 m=12 ad=6.8p as=6.8p pd=40.68u ps=40.68u

.control
set num_threads=1
op
let vcref0 = v(vcref)
let follower_vos_mv = (v(vfol) - v(vcmo))*1000
echo "vcref = $&vcref0"
echo "vcmo = $&v(vcmo)"
let vbal = v(vdd) - v(vcref)
echo "vdd_minus_vcref = $&vbal"
echo "follower_vos_mv = $&follower_vos_mv"
let itail = 1e9*(@n.xgm.xmt1.nsg13_lv_nmos[ids] + @n.xgm.xmt2.nsg13_lv_nmos[ids])
echo "ota_tail_na = $&itail"
set vref = $&vcref0
let vddv = v(vdd)
set vdd_s = $&vddv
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
let gm_ns = $gm_s*1e9
let gout_ns = gout*1e9
let ota_gain_db = 20*log10($gm_s/gout)
let ota_vos_mv = -$iout_s/$gm_s*1000
echo "gm_ota_ns = $&gm_ns"
echo "ota_vos_mv = $&ota_vos_mv"
echo "gout_ns = $&gout_ns"
echo "ota_gain_db = $&ota_gain_db"
alter VOUT ac = 0

* output range, the held outputs at which the nulling input stays within 3 mV of its value at vcref
* (at tt and slow_cold the symmetric OTA holds its current down to the sweep's start, 0 V)
dc VRH 0 $vdd_s 0.005
let vos = v(vrp) - v(vcmo)
meas dc vos_ref find vos at=$vref
let held = abs(vos - vos_ref) le 0.003
let ota_out_low = vecmin(v(vro) * held + 10 * (1 - held))
let ota_out_high = vecmax(v(vro) * held - 10 * (1 - held))
let ota_room_up = ota_out_high - $vref
let ota_room_down = $vref - ota_out_low
echo "ota_out_low = $&ota_out_low"
echo "ota_out_high = $&ota_out_high"
echo "ota_room_up = $&ota_room_up"
echo "ota_room_down = $&ota_room_down"
set olo = $&ota_out_low
set ohi = $&ota_out_high

* integrator C and gate current at vcref and at the ends of the OTA range
alter VCAP ac = 1
foreach vset $olo $vref $ohi
  alter VCAP dc = $vset
  op
  let ig = -i(VCAP)*1e12
  set ig_now = $&ig
  ac lin 1 100 100
  let c_pf = -imag(i(VCAP))/(2*pi*100)*1e12
  echo "cap at vc = $vset c_pf = $&c_pf ig_pa = $ig_now"
end
alter VCAP dc = $vref
op
let cap_ig_pa = -i(VCAP)*1e12
echo "cap_ig_pa = $&cap_ig_pa"
let leak_vos_mv = abs(cap_ig_pa*1e-12)/$gm_s*1000
echo "leak_over_gm_mv = $&leak_vos_mv"
ac lin 1 100 100
let cap_pf = -imag(i(VCAP))/(2*pi*100)*1e12
echo "cap_pf = $&cap_pf"
let fhp_per_afwd_hz = $gm_s/(2*pi*cap_pf*1e-12)
echo "fhp_per_afwd_hz = $&fhp_per_afwd_hz"

.endc
.end
