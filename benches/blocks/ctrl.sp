vga_ctrl control law: I_T, vg and stage Gs against vctrl
.include ../../circuits/vga_ctrl.spice

* supplies and bench stand-ins for vga_bias
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
ibg vdd vbgen 10u
XGEN vbgen vbgen 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
vcm vcmo 0 {vdd-0.40}
vsrc vs 0 0.2
rsrc vs vctrl 10k

XDUT vctrl vg vg vcmo vbgen vdd 0 vga_ctrl

* stage source voltage from a stage pair device at 75 uA, on its own supply
XRL vddb pd 0 rsil w=1u l=760u b=0
XPAIR pd vcmo vsrc 0 sg13_lv_nmos w=56u l=0.18u ng=12 ad=8.1p as=9.5p pd=6.3u ps=7.3u
itail vsrc 0 75u

* one stage's four quarters at the source voltage, 1 mV across for Gs
ep sp 0 vsrc 0 1
vp sp s1 0.5m
vn s2 sp 0.5m
vm s2 s2m 0
X1 s1 s2m vg 0 vga_degen
X2 s1 s2m vg 0 vga_degen
X3 s1 s2m vg 0 vga_degen
X4 s1 s2m vg 0 vga_degen

* the other two stages' quarters as load on vg
X5 sp sp vg 0 vga_degen
X6 sp sp vg 0 vga_degen
X7 sp sp vg 0 vga_degen
X8 sp sp vg 0 vga_degen
X9 sp sp vg 0 vga_degen
X10 sp sp vg 0 vga_degen
X11 sp sp vg 0 vga_degen
X12 sp sp vg 0 vga_degen

.option method=gear reltol=1e-4
.control
set num_threads=1
let n = 17
let vc = vector(17)*0.05 + 0.2
let it = vector(17)
let vgv = vector(17)
let gs = vector(17)
let idd = vector(17)
let k = 0
while k < n
  alter vsrc dc = vc[k]
  op
  let it[k] = @n.xdut.xnb.nsg13_lv_nmos[ids]
  let vgv[k] = v(vg)
  let gs[k] = i(vm)/1m
  let idd[k] = -i(vdd) - 10u
  let k = k + 1
end

* MD overdrive at minimum control
alter vsrc dc = 0.2
op
let ov_md = @n.x1.xmd.nsg13_lv_nmos[vgs] - @n.x1.xmd.nsg13_lv_nmos[vth]
let vs_stage = v(vsrc)
let vs_replica = v(xdut.sf)
let vref_mv = (v(xdut.ctop) - v(xdut.cbot))*1e3

* equation-level chain gain from the measured Gs, gm 1.5 mS, gm RL 8, stage 3 with RL || 25 kohm
let gmp = 1.5m
let a12 = 8*2*gs/(gmp + 2*gs)
let a3 = 8*(25/30.3)*2*gs/(gmp + 2*gs)
let gain = 20*log10(a12*a12*a3)
let mx = mean(vc)
let my = mean(gain)
let slope = mean((vc - mx)*(gain - my))/mean((vc - mx)*(vc - mx))
let lerr = gain - my - slope*(vc - mx)
let lin_error_db = vecmax(abs(lerr))
let span_db = gain[16] - gain[0]
let max_db = gain[16]
let k = 0
while k < n
  let p1 = vc[k]
  let p2 = it[k]*1e6
  let p3 = vgv[k]
  let p4 = gs[k]*1e3
  let p5 = gain[k]
  let p6 = lerr[k]
  echo "vctrl $&p1 : it_ua $&p2 vg $&p3 gs_ms $&p4 gain_db $&p5 err_db $&p6"
  let k = k + 1
end
let vg_headroom = {vdd} - vgv[16]
let idd_max_ua = vecmax(idd)*1e6
echo "lin_error_db = $&lin_error_db"
echo "span_db = $&span_db"
echo "max_db = $&max_db"
echo "md_overdrive_min = $&ov_md"
echo "vg_headroom = $&vg_headroom"
echo "supply_ua = $&idd_max_ua"
echo "vs_stage = $&vs_stage"
echo "vs_replica = $&vs_replica"
echo "vref_mv = $&vref_mv"
.endc
.end
