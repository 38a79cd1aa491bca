VGA HD3 at 300 mVpp differential output, 1 MHz, at the gain ends
* the points between them are in hd3_mid.sp, so that the two run in parallel
.include ../circuits/vga.spice
.include fixture.spice

.param cmshift=0
Vdd vdd 0 {vdd}
Vbg vbg 0 1.2
Xref vbg ibias vdd 0 vga_iref
Vctl ctl 0 1.0
Rctl ctl vctrl 10k
Vsp srcp vcmo dc {cmshift} ac 0.5 sin(0 1m 1meg)
Vsn srcn vcmo dc {cmshift} ac 0.5 180 sin(0 -1m 1meg)
Rsp srcp inp 500
Rsn srcn inn 500
* trims at the middle codes, normal mode
Xvga inp inn outp outn vctrl ibias vcmo 0 0 0 calout 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd vdd 0 vga
Xload outp outn 0 vga_load

.control
set num_threads=1
shell rm -f hd3_*.txt

* amplitude from the AC gain at 1 MHz, then 2 us to settle and 4 whole periods
foreach val 1.0 0.2
  alter vctl dc = $val
  ac lin 1 1meg 1meg
  let amp = 0.075 / mag(v(outp) - v(outn))
  let ampn = -amp
  alter @vsp[sin] = [ 0 $&amp 1meg ]
  alter @vsn[sin] = [ 0 $&ampn 1meg ]
  save v(outp) v(outn) v(xvga.xcore.o1p) v(xvga.xcore.o1n) v(xvga.xcore.o2p) v(xvga.xcore.o2n)
  save v(xvga.xcore.x1_sp) v(xvga.xcore.x1_sn) v(xvga.xcore.x2_sp) v(xvga.xcore.x2_sn) v(xvga.xcore.x3_sp) v(xvga.xcore.x3_sn)
  tran 1n 6u

  * headroom over the last four periods (the segments' shares of the current are printed by the
  * block bench hd3_vg on the schematic: the extracted core has no device names to probe)
  let p1 = v(xvga.xcore.o1n) - v(xvga.xcore.x1_sp)
  let p2 = v(xvga.xcore.o1p) - v(xvga.xcore.x1_sn)
  let p3 = v(xvga.xcore.o2n) - v(xvga.xcore.x2_sp)
  let p4 = v(xvga.xcore.o2p) - v(xvga.xcore.x2_sn)
  let p5 = v(outn) - v(xvga.xcore.x3_sp)
  let p6 = v(outp) - v(xvga.xcore.x3_sn)
  let p12 = (p1 + p2 - abs(p1 - p2)) / 2
  let p34 = (p3 + p4 - abs(p3 - p4)) / 2
  let p56 = (p5 + p6 - abs(p5 - p6)) / 2
  let p36 = (p34 + p56 - abs(p34 - p56)) / 2
  let pairs = (p12 + p36 - abs(p12 - p36)) / 2
  let t1 = v(xvga.xcore.x1_sp)
  let t2 = v(xvga.xcore.x1_sn)
  let t3 = v(xvga.xcore.x2_sp)
  let t4 = v(xvga.xcore.x2_sn)
  let t5 = v(xvga.xcore.x3_sp)
  let t6 = v(xvga.xcore.x3_sn)
  let t12 = (t1 + t2 - abs(t1 - t2)) / 2
  let t34 = (t3 + t4 - abs(t3 - t4)) / 2
  let t56 = (t5 + t6 - abs(t5 - t6)) / 2
  let t36 = (t34 + t56 - abs(t34 - t56)) / 2
  let tails = (t12 + t36 - abs(t12 - t36)) / 2
  meas tran pair_vds_min min pairs from=2u to=6u
  meas tran tail_vds_min min tails from=2u to=6u
  echo "headroom at vctrl $val: pair_vds_min = $&pair_vds_min tail_vds_min = $&tail_vds_min"
  let vout = v(outp) - v(outn)
  linearize vout
  set record = hd3_{$val}.txt
  wrdata $record vout
  destroy all
end
.endc
.end
