VGA HD3 at 300 mVpp differential output, 1 MHz, at the gain ends and between them
.include ../circuits/vga.spice
.include fixture.spice

.param cmshift=0
Vdd vdd 0 {vdd}
Iref vdd ibias 10u
Vctl ctl 0 1.0
Rctl ctl vctrl 10k
Vsp srcp vcmo dc {cmshift} ac 0.5 sin(0 1m 1meg)
Vsn srcn vcmo dc {cmshift} ac 0.5 180 sin(0 -1m 1meg)
Rsp srcp inp 500
Rsn srcn inn 500
Xvga inp inn outp outn vctrl ibias vcmo vdd 0 vga
Xload outp outn 0 vga_load

.control
set num_threads=1
shell rm -f hd3_*.txt

* amplitude from the AC gain at 1 MHz, then 2 us to settle and 4 whole periods
foreach val 1.0 0.2 0.25 0.3 0.45 0.6 0.7 0.8
  alter vctl dc = $val
  op
  ac lin 1 1meg 1meg
  let amp = 0.075 / mag(v(outp) - v(outn))
  let ampn = -amp
  alter @vsp[sin] = [ 0 $&amp 1meg ]
  alter @vsn[sin] = [ 0 $&ampn 1meg ]
  save v(outp) v(outn) v(xvga.xcore.o1p) v(xvga.xcore.o1n) v(xvga.xcore.o2p) v(xvga.xcore.o2n)
  save v(xvga.xcore.x1.sp) v(xvga.xcore.x1.sn) v(xvga.xcore.x2.sp) v(xvga.xcore.x2.sn) v(xvga.xcore.x3.sp) v(xvga.xcore.x3.sn)
  save @n.xvga.xcore.x1.xm1.nsg13_lv_nmos[ids] @n.xvga.xcore.x1.xtp1.nsg13_lv_nmos[ids] @n.xvga.xcore.x1.xtp2.nsg13_lv_nmos[ids] @n.xvga.xcore.x1.xtp3.nsg13_lv_nmos[ids] @n.xvga.xcore.x1.xtp4.nsg13_lv_nmos[ids] @n.xvga.xcore.x1.xtp5.nsg13_lv_nmos[ids] @n.xvga.xcore.x1.xtp6.nsg13_lv_nmos[ids]
  save @n.xvga.xcore.x1.xd1.xm0.nsg13_lv_nmos[ids] @n.xvga.xcore.x1.xd1.xma.nsg13_lv_nmos[ids] @n.xvga.xcore.x1.xd1.xmb.nsg13_lv_nmos[ids] @n.xvga.xcore.x1.xd1.xmc.nsg13_lv_nmos[ids] @n.xvga.xcore.x1.xd1.xmd.nsg13_lv_nmos[ids]
  save @n.xvga.xcore.x3.xm1.nsg13_lv_nmos[ids] @n.xvga.xcore.x3.xtp1.nsg13_lv_nmos[ids] @n.xvga.xcore.x3.xtp2.nsg13_lv_nmos[ids] @n.xvga.xcore.x3.xtp3.nsg13_lv_nmos[ids] @n.xvga.xcore.x3.xtp4.nsg13_lv_nmos[ids] @n.xvga.xcore.x3.xtp5.nsg13_lv_nmos[ids] @n.xvga.xcore.x3.xtp6.nsg13_lv_nmos[ids]
  save @n.xvga.xcore.x3.xd1.xm0.nsg13_lv_nmos[ids] @n.xvga.xcore.x3.xd1.xma.nsg13_lv_nmos[ids] @n.xvga.xcore.x3.xd1.xmb.nsg13_lv_nmos[ids] @n.xvga.xcore.x3.xd1.xmc.nsg13_lv_nmos[ids] @n.xvga.xcore.x3.xd1.xmd.nsg13_lv_nmos[ids]
  tran 1n 6u

  * headroom and MD share over the last four periods
  let p1 = v(xvga.xcore.o1n) - v(xvga.xcore.x1.sp)
  let p2 = v(xvga.xcore.o1p) - v(xvga.xcore.x1.sn)
  let p3 = v(xvga.xcore.o2n) - v(xvga.xcore.x2.sp)
  let p4 = v(xvga.xcore.o2p) - v(xvga.xcore.x2.sn)
  let p5 = v(outn) - v(xvga.xcore.x3.sp)
  let p6 = v(outp) - v(xvga.xcore.x3.sn)
  let p12 = (p1 + p2 - abs(p1 - p2)) / 2
  let p34 = (p3 + p4 - abs(p3 - p4)) / 2
  let p56 = (p5 + p6 - abs(p5 - p6)) / 2
  let p36 = (p34 + p56 - abs(p34 - p56)) / 2
  let pairs = (p12 + p36 - abs(p12 - p36)) / 2
  let t1 = v(xvga.xcore.x1.sp)
  let t2 = v(xvga.xcore.x1.sn)
  let t3 = v(xvga.xcore.x2.sp)
  let t4 = v(xvga.xcore.x2.sn)
  let t5 = v(xvga.xcore.x3.sp)
  let t6 = v(xvga.xcore.x3.sn)
  let t12 = (t1 + t2 - abs(t1 - t2)) / 2
  let t34 = (t3 + t4 - abs(t3 - t4)) / 2
  let t56 = (t5 + t6 - abs(t5 - t6)) / 2
  let t36 = (t34 + t56 - abs(t34 - t56)) / 2
  let tails = (t12 + t36 - abs(t12 - t36)) / 2
  meas tran pair_vds_min min pairs from=2u to=6u
  meas tran tail_vds_min min tails from=2u to=6u
  let quarter = abs(@n.xvga.xcore.x1.xm1.nsg13_lv_nmos[ids] - (@n.xvga.xcore.x1.xtp1.nsg13_lv_nmos[ids] + @n.xvga.xcore.x1.xtp2.nsg13_lv_nmos[ids] + @n.xvga.xcore.x1.xtp3.nsg13_lv_nmos[ids] + @n.xvga.xcore.x1.xtp4.nsg13_lv_nmos[ids] + @n.xvga.xcore.x1.xtp5.nsg13_lv_nmos[ids] + @n.xvga.xcore.x1.xtp6.nsg13_lv_nmos[ids])) / 4
  meas tran quarter_peak max quarter from=2u to=6u
  let seg = abs(@n.xvga.xcore.x1.xd1.xm0.nsg13_lv_nmos[ids])
  meas tran s0_peak max seg from=2u to=6u
  let stage1_s0 = 100 * s0_peak / quarter_peak
  let seg = abs(@n.xvga.xcore.x1.xd1.xma.nsg13_lv_nmos[ids])
  meas tran sa_peak max seg from=2u to=6u
  let stage1_sa = 100 * sa_peak / quarter_peak
  let seg = abs(@n.xvga.xcore.x1.xd1.xmb.nsg13_lv_nmos[ids])
  meas tran sb_peak max seg from=2u to=6u
  let stage1_sb = 100 * sb_peak / quarter_peak
  let seg = abs(@n.xvga.xcore.x1.xd1.xmc.nsg13_lv_nmos[ids])
  meas tran sb2_peak max seg from=2u to=6u
  let stage1_sb2 = 100 * sb2_peak / quarter_peak
  let seg = abs(@n.xvga.xcore.x1.xd1.xmd.nsg13_lv_nmos[ids])
  meas tran sc_peak max seg from=2u to=6u
  let stage1_sc = 100 * sc_peak / quarter_peak
  echo "segment share of the degeneration current at the peak, stage1, vctrl $val (%): s0 = $&stage1_s0 sa = $&stage1_sa sb = $&stage1_sb sb2 = $&stage1_sb2 sc = $&stage1_sc"
  let quarter = abs(@n.xvga.xcore.x3.xm1.nsg13_lv_nmos[ids] - (@n.xvga.xcore.x3.xtp1.nsg13_lv_nmos[ids] + @n.xvga.xcore.x3.xtp2.nsg13_lv_nmos[ids] + @n.xvga.xcore.x3.xtp3.nsg13_lv_nmos[ids] + @n.xvga.xcore.x3.xtp4.nsg13_lv_nmos[ids] + @n.xvga.xcore.x3.xtp5.nsg13_lv_nmos[ids] + @n.xvga.xcore.x3.xtp6.nsg13_lv_nmos[ids])) / 4
  meas tran quarter_peak max quarter from=2u to=6u
  let seg = abs(@n.xvga.xcore.x3.xd1.xm0.nsg13_lv_nmos[ids])
  meas tran s0_peak max seg from=2u to=6u
  let stage3_s0 = 100 * s0_peak / quarter_peak
  let seg = abs(@n.xvga.xcore.x3.xd1.xma.nsg13_lv_nmos[ids])
  meas tran sa_peak max seg from=2u to=6u
  let stage3_sa = 100 * sa_peak / quarter_peak
  let seg = abs(@n.xvga.xcore.x3.xd1.xmb.nsg13_lv_nmos[ids])
  meas tran sb_peak max seg from=2u to=6u
  let stage3_sb = 100 * sb_peak / quarter_peak
  let seg = abs(@n.xvga.xcore.x3.xd1.xmc.nsg13_lv_nmos[ids])
  meas tran sb2_peak max seg from=2u to=6u
  let stage3_sb2 = 100 * sb2_peak / quarter_peak
  let seg = abs(@n.xvga.xcore.x3.xd1.xmd.nsg13_lv_nmos[ids])
  meas tran sc_peak max seg from=2u to=6u
  let stage3_sc = 100 * sc_peak / quarter_peak
  echo "segment share of the degeneration current at the peak, stage3, vctrl $val (%): s0 = $&stage3_s0 sa = $&stage3_sa sb = $&stage3_sb sb2 = $&stage3_sb2 sc = $&stage3_sc"
  echo "headroom at vctrl $val: pair_vds_min = $&pair_vds_min tail_vds_min = $&tail_vds_min"
  let vout = v(outp) - v(outn)
  linearize vout
  set record = hd3_{$val}.txt
  wrdata $record vout
  destroy all
end
.endc
.end
