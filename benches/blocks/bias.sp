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
XUN dn vbn 0 0 sg13_lv_nmos w=16u l=4u ng=2 ad=2.72p as=4.8p pd=16.68u ps=33.36u
VMA da 0 0.4
XUA da vbna 0 0 sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.4p pd=8.68u ps=17.36u
VMG dg 0 0.5
XUG dg vbgen 0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
VMO do 0 0.3
XUO do vbota 0 0 sg13_lv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* a stage's tails at their source voltage (0.3 V), the ladder sink at lpb (0.7 V), an auxiliary tail at ap
VTS ts 0 0.3
XT1 ts vbn 0 0 sg13_lv_nmos w=16u l=4u ng=2 ad=2.72p as=4.8p pd=16.68u ps=33.36u
XT2 ts vbn 0 0 sg13_lv_nmos w=16u l=4u ng=2 ad=2.72p as=4.8p pd=16.68u ps=33.36u
XT3 ts vbn 0 0 sg13_lv_nmos w=16u l=4u ng=2 ad=2.72p as=4.8p pd=16.68u ps=33.36u
XT4 ts vbn 0 0 sg13_lv_nmos w=16u l=4u ng=2 ad=2.72p as=4.8p pd=16.68u ps=33.36u
XT5 ts vbn 0 0 sg13_lv_nmos w=16u l=4u ng=2 ad=2.72p as=4.8p pd=16.68u ps=33.36u
XT6 ts vbn 0 0 sg13_lv_nmos w=16u l=4u ng=2 ad=2.72p as=4.8p pd=16.68u ps=33.36u
VLS ls 0 0.7
XL1 ls vbn l1 0 sg13_lv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XL2 l1 vbn l2 0 sg13_lv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XL3 l2 vbn l3 0 sg13_lv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XL4 l3 vbn 0 0 sg13_lv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
VAS as 0 0.3
XA1 as vbna 0 0 sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.4p pd=8.68u ps=17.36u
XA2 as vbna 0 0 sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.4p pd=8.68u ps=17.36u
XA3 as vbna 0 0 sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.4p pd=8.68u ps=17.36u
XA4 as vbna 0 0 sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.4p pd=8.68u ps=17.36u
XA5 as vbna 0 0 sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.4p pd=8.68u ps=17.36u
XA6 as vbna 0 0 sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.4p pd=8.68u ps=17.36u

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

* each tail against its diode, as a ratio of the unit's current (1 is exact)
let inb = @n.xb.xnb.nsg13_lv_nmos[ids]
let ina = @n.xb.xna.nsg13_lv_nmos[ids]
let rts = -i(VTS)/(6*inb)
let rls = -i(VLS)/(inb/8)
let ras = -i(VAS)/(6*ina)
let rrp = @n.xb.xru.nsg13_lv_nmos[ids]/inb
let rra = @n.xb.xrat.nsg13_lv_nmos[ids]/ina
let rbt = @n.xb.xbt.nsg13_lv_nmos[ids]/ina
let rbs = (@n.xb.xbs1.nsg13_lv_nmos[ids] + @n.xb.xbs2.nsg13_lv_nmos[ids])/(2*ina)
let vbn_diode_ua = 1e6*inb
echo "vbn_diode_ua = $&vbn_diode_ua"
echo "stage_tail_ratio = $&rts"
echo "ladder_sink_ratio = $&rls"
echo "aux_tail_ratio = $&ras"
echo "vcmi_replica_tail_ratio = $&rrp"
echo "vcmi_replica_aux_ratio = $&rra"
echo "buffer_tail_ratio = $&rbt"
echo "buffer_sink_ratio = $&rbs"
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
