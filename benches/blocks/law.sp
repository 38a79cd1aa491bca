vga_law Taylor currents N and D against vctrl
.include ../../circuits/vga_law.spice
.include ../fixture.spice
.param vmid={vdd-0.40}

* supplies and bench stand-ins
vdd vdd 0 {vdd}
vbg vbg 0 1.2
xref vbg vbgen vdd 0 vga_iref
XGEN vbgen vbgen 0 0 sg13_lv_nmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
vsrc vs 0 dc 0.6 pulse(0.6 0.62 20u 1u 1u 200u 400u)
rsrc vs vctrl 10k

* string ends held by sources at the top of the N and D string swings
vnp np 0 {vmid+0.08}
vnn nn 0 {vmid-0.08}
vdp dp 0 {vmid+0.04}
vdn dn 0 {vmid-0.04}

* V-I loop closed through a probe, a voltage source from the driven input to the output and a current into the output
vpvi vii vio dc 0 ac 0
ipvi 0 vio dc 0 ac 0

XDUT vctrl np nn dp dn vbgen vio vii vdd 0 vga_law

.option method=gear reltol=1e-4
.control
set num_threads=1

* I x R products, the input resistance read at the top of control
alter vsrc dc = 1.0
op
let rtot = (v(vs) - v(xdut.x))/(-i(vsrc))
set rtot_val = "$&rtot"
alter vsrc dc = 0.6
op
let iu = 8*@n.xdut.xpc1.nsg13_lv_pmos[ids]
let rtot = $rtot_val
let vx_eff = iu*rtot
let vx_err_pct = 100*(vx_eff/0.988 - 1)
let vz_err_mv = 1000*(v(xdut.vz) - 0.6)
let amp_offset_mv = 1000*(v(xdut.x) - v(xdut.vz))
let iu_ua = iu*1e6

* I_u against the bench current, split into the master unit and the PMOS divider
let iu_err_pct = 100*(iu*5/10u - 1)
let master_err_pct = 100*(@n.xdut.xmu.nsg13_lv_nmos[ids]/10u - 1)
let divider_err_pct = 100*(iu*5/@n.xdut.xmu.nsg13_lv_nmos[ids] - 1)
let master_vds_mv = 1000*(v(xdut.md) - v(vbgen))
let sink_err_pct = 100*(@n.xdut.xk5.nsg13_lv_nmos[ids]/iu - 1)
echo "iu_ua = $&iu_ua"
echo "iu_err_pct = $&iu_err_pct"
echo "master_err_pct = $&master_err_pct"
echo "divider_err_pct = $&divider_err_pct"
echo "master_vds_mv = $&master_vds_mv"
echo "sink_err_pct = $&sink_err_pct"
echo "vx_eff = $&vx_eff"
echo "vx_err_pct = $&vx_err_pct"
echo "vz_err_mv = $&vz_err_mv"
echo "amp_offset_mv = $&amp_offset_mv"

* chain trace at the control ends against the ideal from the bench current, Is = 0.25 uA
foreach val 0.2 1.0
  alter vsrc dc = $val
  op
  let xi = ($val - 0.6)/0.988
  let isu = 0.25e-6
  let t_iu = 100*(8*@n.xdut.xpc1.nsg13_lv_pmos[ids]/(8*isu) - 1)
  let t_vx = 1000*(v(xdut.x) - 0.6)
  let t_na = 100*(@n.xdut.xnab.nsg13_lv_nmos[ids]/(isu*(1 + xi)) - 1)
  let t_nb = 100*(@n.xdut.xnbb.nsg13_lv_nmos[ids]/(isu*(1 - xi)) - 1)
  let pp = @n.xdut.xpr1.nsg13_lv_nmos[ids] + @n.xdut.xpr2.nsg13_lv_nmos[ids]
  let qq = @n.xdut.xqr1.nsg13_lv_nmos[ids] + @n.xdut.xqr2.nsg13_lv_nmos[ids]
  let t_p = 100*(pp/(isu*(1 + xi)^2) - 1)
  let t_q = 100*(qq/(isu*(1 - xi)^2) - 1)
  let t_s = 100*((@n.xdut.xonl1.nsg13_lv_nmos[ids] + @n.xdut.xonl2.nsg13_lv_nmos[ids] + @n.xdut.xprn.nsg13_lv_nmos[ids] + @n.xdut.xqrn.nsg13_lv_nmos[ids] - abs(@n.xdut.xons.nsg13_lv_pmos[ids]) - 2*isu*(1 + xi) - isu*xi*xi)/(2*isu))
  let t_ns = 100*(abs(@n.xdut.xond.nsg13_lv_pmos[ids])/(2*isu*(1 + xi + xi*xi/2)) - 1)
  let t_ds = 100*(abs(@n.xdut.xodd.nsg13_lv_pmos[ids])/(2*isu*(1 - xi + xi*xi/2)) - 1)
  let t_n = 100*((i(vnp) - i(vnn))/2/(6*isu*(1 + xi + xi*xi/2)) - 1)
  let t_d = 100*((i(vdp) - i(vdn))/2/(6*isu*(1 - xi + xi*xi/2)) - 1)
  let t_lp2 = 1000*(v(xdut.cp_sb) - v(xdut.cp_d2))
  let t_lp3 = 1000*(v(xdut.cp_sa) - v(xdut.cp_d3))
  let t_lp4 = 1000*(v(xdut.cp_sb) - v(xdut.pr))
  let t_lq2 = 1000*(v(xdut.cq_sb) - v(xdut.cq_d2))
  let t_lq3 = 1000*(v(xdut.cq_sa) - v(xdut.cq_d3))
  let t_ta = 1000*(v(vdd) - v(xdut.cp_sa))
  let t_g = 1000*v(xdut.cp_g)
  let t_d2 = 1000*v(xdut.cp_d2)
  let t_qd2 = 1000*v(xdut.cq_d2)
  let t_ns_v = 1000*v(xdut.ns)
  let t_ds_v = 1000*v(xdut.ds)
  let t_vii = 1000*v(vii)
  let c_l1 = 1e9*@n.xdut.xonl1.nsg13_lv_nmos[ids]
  let c_na = 1e9*@n.xdut.xnab.nsg13_lv_nmos[ids]
  let c_prn = 1e9*@n.xdut.xprn.nsg13_lv_nmos[ids]
  let c_pr1 = 1e9*@n.xdut.xpr1.nsg13_lv_nmos[ids]
  let c_ons = 1e9*@n.xdut.xons.nsg13_lv_pmos[ids]
  let c_pu = 1e9*@n.xdut.xpu.nsg13_lv_pmos[ids]
  let c_ond = 1e9*@n.xdut.xond.nsg13_lv_pmos[ids]
  let c_kp1 = 1e9*@n.xdut.xkp1.nsg13_lv_nmos[ids]
  let c_kp3 = 1e9*@n.xdut.xkp3.nsg13_lv_nmos[ids]
  let c_nu = 1e9*@n.xdut.xnub.nsg13_lv_nmos[ids]
  echo "trace vctrl $val : nA l1 $&c_l1 na $&c_na prn $&c_prn pr1 $&c_pr1 ons $&c_ons pu $&c_pu ond $&c_ond kp1 $&c_kp1 kp3 $&c_kp3 nu $&c_nu"
  echo "trace vctrl $val : iu_pct $&t_iu x_mv $&t_vx na_pct $&t_na nb_pct $&t_nb p_pct $&t_p q_pct $&t_q s_of_i0_pct $&t_s nsum_pct $&t_ns dsum_pct $&t_ds n_pct $&t_n d_pct $&t_d"
  let e_nb = 100*(@n.xdut.xnbb.nsg13_lv_nmos[ids]/abs(@n.xdut.xpx1.nsg13_lv_pmos[ids]) - 1)
  let e_na = 100*(@n.xdut.xnab.nsg13_lv_nmos[ids]/(abs(@n.xdut.xpa1.nsg13_lv_pmos[ids]) + abs(@n.xdut.xpa2.nsg13_lv_pmos[ids]) - @n.xdut.xnbxb.nsg13_lv_nmos[ids]) - 1)
  let e_p = 100*(pp*@n.xdut.xkp3.nsg13_lv_nmos[ids]/(@n.xdut.xkp1.nsg13_lv_nmos[ids]*@n.xdut.xkp2.nsg13_lv_nmos[ids]) - 1)
  let e_q = 100*(qq*@n.xdut.xkq3.nsg13_lv_nmos[ids]/(@n.xdut.xkq1.nsg13_lv_nmos[ids]*@n.xdut.xkq2.nsg13_lv_nmos[ids]) - 1)
  let e_np = 100*(i(vnp)/(3*abs(@n.xdut.xond.nsg13_lv_pmos[ids])) - 1)
  let e_nn = 100*(-i(vnn)/(3*abs(@n.xdut.xond.nsg13_lv_pmos[ids])) - 1)
  let e_dp = 100*(i(vdp)/(3*abs(@n.xdut.xodd.nsg13_lv_pmos[ids])) - 1)
  let e_dn = 100*(-i(vdn)/(3*abs(@n.xdut.xodd.nsg13_lv_pmos[ids])) - 1)
  let e_ons = 100*(abs(@n.xdut.xons.nsg13_lv_pmos[ids])/@n.xdut.xnub.nsg13_lv_nmos[ids] - 1)
  let e_r = 100*((@n.xdut.xrr1.nsg13_lv_nmos[ids] + @n.xdut.xrr2.nsg13_lv_nmos[ids])/@n.xdut.xnub.nsg13_lv_nmos[ids] - 1)
  let e_pa = 100*(abs(@n.xdut.xpa1.nsg13_lv_pmos[ids])/abs(@n.xdut.xpu.nsg13_lv_pmos[ids]) - 1)
  let e_px = 100*(8*abs(@n.xdut.xpx1.nsg13_lv_pmos[ids])/(@n.xdut.xk5.nsg13_lv_nmos[ids] + i(vsrc)) - 1)
  let g_pb = 1e12*abs(@n.xdut.xpb.nsg13_lv_pmos[ids])
  let g_nbc = 1e12*@n.xdut.xnbc.nsg13_lv_nmos[ids]
  let g_nbb = 1e12*@n.xdut.xnbb.nsg13_lv_nmos[ids]
  let g_px = 1e12*abs(@n.xdut.xpx1.nsg13_lv_pmos[ids])
  let g_nb = 1000*v(xdut.nb)
  let g_nbm = 1000*v(xdut.nbm)
  let g_na = 1000*v(xdut.na)
  let g_nam = 1000*v(xdut.nam)
  let g_nbx = 1000*v(xdut.nbx)
  let g_nbxc = 1e12*@n.xdut.xnbxc.nsg13_lv_nmos[ids]
  let g_nbxb = 1e12*@n.xdut.xnbxb.nsg13_lv_nmos[ids]
  let g_nac = 1e12*@n.xdut.xnac.nsg13_lv_nmos[ids]
  let g_nab = 1e12*@n.xdut.xnab.nsg13_lv_nmos[ids]
  let g_pa = 1e12*(abs(@n.xdut.xpa1.nsg13_lv_pmos[ids]) + abs(@n.xdut.xpa2.nsg13_lv_pmos[ids]))
  echo "trace vctrl $val : pA pb $&g_pb nbc $&g_nbc nbb $&g_nbb px1 $&g_px mV nb $&g_nb nbm $&g_nbm"
  echo "trace vctrl $val : pA pa $&g_pa nbxc $&g_nbxc nbxb $&g_nbxb nac $&g_nac nab $&g_nab mV na $&g_na nam $&g_nam nbx $&g_nbx"
  echo "trace vctrl $val : local r_pct $&e_r pa_pct $&e_pa px_pct $&e_px"
  echo "trace vctrl $val : local nb_copy_pct $&e_nb na_copy_pct $&e_na p_sq_pct $&e_p q_sq_pct $&e_q np_copy_pct $&e_np nn_copy_pct $&e_nn dp_copy_pct $&e_dp dn_copy_pct $&e_dn ons_pct $&e_ons"
  echo "trace vctrl $val : vsd_lp2 $&t_lp2 vsd_lp3 $&t_lp3 vsd_lp4 $&t_lp4 vsd_lq2 $&t_lq2 vsd_lq3 $&t_lq3 vsd_tail $&t_ta cp_g $&t_g cp_d2 $&t_d2 cq_d2 $&t_qd2 ns $&t_ns_v ds $&t_ds_v vii $&t_vii"
end
alter vsrc dc = 0.6

* law sweep, 17 steps
dc vsrc 0.2 1.0 0.05
let vc = v(vs)
let nsrc = i(vnp)
let nsnk = -i(vnn)
let dsrc = i(vdp)
let dsnk = -i(vdn)
let nav = (nsrc + nsnk)/2
let dav = (dsrc + dsnk)/2
let xx = (vc - 0.6)/0.988
let lr = ln(nav/dav)
let lerr = lr - (2*xx - xx*xx*xx/3)
let mm_n = 100*(nsrc - nsnk)/nav
let mm_d = 100*(dsrc - dsnk)/dav
let idd = -i(vdd) - 10u
let mx = mean(vc)
let my = mean(lr)
let slope = mean((vc - mx)*(lr - my))/mean((vc - mx)*(vc - mx))
let dev = lr - my - slope*(vc - mx)
let law_error_db = 3*8.686*vecmax(abs(dev))
let law_span_db = 3*8.686*(lr[16] - lr[0])
let mism_worst_pct = vecmax(abs(mm_n))
let mism_d_worst = vecmax(abs(mm_d))
if mism_d_worst > mism_worst_pct
  let mism_worst_pct = mism_d_worst
end
let supply_ua = vecmax(idd)*1e6
let i0_ua = 1e6*(nav[8] + dav[8])/2
let law_err_max = vecmax(abs(lerr))

* centre where N = D, by linear interpolation
let centre_vctrl = 0
let k = 0
while k < 16
  if lr[k] <= 0
    if lr[k+1] > 0
      let centre_vctrl = vc[k] - lr[k]*(vc[k+1] - vc[k])/(lr[k+1] - lr[k])
    end
  end
  let k = k + 1
end

let k = 0
while k < 17
  let p1 = vc[k]
  let p2 = nsrc[k]*1e6
  let p3 = nsnk[k]*1e6
  let p4 = dsrc[k]*1e6
  let p5 = dsnk[k]*1e6
  let p6 = lr[k]
  let p7 = lerr[k]
  let p8 = mm_n[k]
  let p9 = mm_d[k]
  let p10 = idd[k]*1e6
  echo "step vctrl $&p1 : n_src_ua $&p2 n_snk_ua $&p3 d_src_ua $&p4 d_snk_ua $&p5 ln_nd $&p6 taylor_err $&p7 mism_n_pct $&p8 mism_d_pct $&p9 idd_ua $&p10"
  let k = k + 1
end
echo "law_span_db = $&law_span_db"
echo "law_error_db = $&law_error_db"
echo "taylor_error_max = $&law_err_max"
echo "centre_vctrl = $&centre_vctrl"
echo "supply_ua = $&supply_ua"
echo "mismatch_worst_pct = $&mism_worst_pct"
echo "i0_ua = $&i0_ua"

* output resistance at the top of N: np over 0.60 to 0.94 V, nn over 0.52 to 0.86 V
alter vsrc dc = 1.0
dc vnp 0.6 0.94 0.02
let inp = i(vnp)
let np_hold_pct = 100*(vecmax(inp) - vecmin(inp))/mean(inp)
echo "np_hold_pct = $&np_hold_pct"
dc vnn 0.52 0.86 0.02
let inn = -i(vnn)
let nn_hold_pct = 100*(vecmax(inn) - vecmin(inn))/mean(inn)
echo "nn_hold_pct = $&nn_hold_pct"
alter vsrc dc = 0.6

* V-I loop gain by double injection at three control points, tables for the phase margin
shell rm -f vi_*.txt
foreach val 0.2 0.6 1.0
  alter vsrc dc = $val
  op
  alter @vpvi[acmag] = 1
  ac dec 20 10 100meg
  set vrun = vi_{$val}_v.txt
  wrdata $vrun real(v(vio)) imag(v(vio)) real(v(vii)) imag(v(vii))
  alter @vpvi[acmag] = 0
  alter @ipvi[acmag] = 1
  ac dec 20 10 100meg
  set irun = vi_{$val}_i.txt
  wrdata $irun real(i(vpvi)) imag(i(vpvi))
  alter @ipvi[acmag] = 0
end
alter vsrc dc = 0.6

* loop stability from a 20 mV vctrl step at mid control
tran 50n 200u
let isig = i(vnp)
meas tran n_before avg isig from=15u to=20u
meas tran n_after avg isig from=180u to=200u
meas tran n_peak max isig from=20u to=180u
let step_ua = (n_after - n_before)*1e6
let overshoot_pct = 100*(n_peak - n_after)/(n_after - n_before)
if overshoot_pct < 0.1
  let overshoot_pct = 0.1
end
let lnm = ln(overshoot_pct/100)
let zeta = -lnm/sqrt(3.14159265*3.14159265 + lnm*lnm)
let pm_est_deg = 57.2958*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
meas tran t_settle when isig=n_after*0.99+n_before*0.01 cross=1
let settle_us = (t_settle - 20u)*1e6
echo "step_ua = $&step_ua"
echo "overshoot_pct = $&overshoot_pct"
echo "pm_est_deg = $&pm_est_deg"
echo "settle_us = $&settle_us"
.endc
.end
