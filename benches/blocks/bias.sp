* vga_bias with its loads: unit mirrors, replica and buffer figures
.include ../../circuits/vga_bias.spice
.include ../fixture.spice
.option method=gear reltol=1e-4

* supplies and reference
VDD vdd 0 {vdd}
VBG vbg 0 1.2
XREF vbg ibias vdd 0 vga_iref

* loops closed at this level
XB ibias vbn vbna vbgen vbota vcref vcmo vcmi trs trs cmb cmb vdd 0 vga_bias

* one unit on each bias net, drains held by 0 V sources
VMN dn 0 0.4
XUN dn vbn 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
VMA da 0 0.4
XUA da vbna 0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
VMG dg 0 0.5
XUG dg vbgen 0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
VMO do 0 0.3
XUO do vbota 0 0 sg13_lv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* vcmo load: bench-side 2 pF, 1 uA drawn in the second point
CL vcmo 0 2p
IL vcmo 0 0

.control
set num_threads=1
op
let ivbn = i(VMN)*1e6
let ivbna = i(VMA)*1e6
let ivbgen = i(VMG)*1e6
let ivbota = i(VMO)*1e9
let ibias_total = -i(VDD)*1e6
echo "unit_vbn_ua = $&ivbn"
echo "unit_vbna_ua = $&ivbna"
echo "unit_vbgen_ua = $&ivbgen"
echo "unit_vbota_na = $&ivbota"
echo "bias_supply_ua = $&ibias_total"
let icopy = 1e6*@n.xb.xnv.nsg13_lv_nmos[ids]
let idia = 1e6*@n.xb.xna.nsg13_lv_nmos[ids]
echo "vbna_copy_ua = $&icopy"
echo "vbna_diode_ua = $&idia"
echo "vbna = $&v(vbna)"
echo "pv = $&v(xb.pv)"
echo "vcmi = $&v(vcmi)"
echo "vcmo = $&v(vcmo)"
let dvcm = 1000*(v(vcmo)-v(vcmi))
echo "vcmo_minus_vcmi_mv = $&dvcm"
let drop = v(vdd)-v(vcmi)
echo "load_drop = $&drop"
echo "vcref = $&v(vcref)"
let dvgs = 1000*(v(xb.gb) - v(xb.va))
echo "va = $&v(xb.va)"
echo "gb = $&v(xb.gb)"
echo "nr = $&v(xb.nr)"
echo "trs = $&v(trs)"
let ir = v(xb.nr)/12.6k*1e6
echo "servo_error_mv = $&dvgs"
let vo0 = v(vcmo)
set vo0 = "$&vo0"
alter IL dc = 1u
op
let dl = 1000*(v(vcmo) - $vo0)
echo "vcmo_shift_1ua_mv = $&dl"
.endc
.end
