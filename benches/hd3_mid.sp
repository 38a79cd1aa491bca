VGA HD3 at 300 mVpp differential output, 1 MHz, between the gain ends
* hd3.sp with the six points between the ends, so that the two run in parallel (the deck is otherwise the same)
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
foreach val 0.25 0.3 0.45 0.6 0.7 0.8
  alter vctl dc = $val
  ac lin 1 1meg 1meg
  let amp = 0.075 / mag(v(outp) - v(outn))
  set amp = "$&amp"
  let ampn = -amp
  alter @vsp[sin] = [ 0 $&amp 1meg ]
  alter @vsn[sin] = [ 0 $&ampn 1meg ]
  save v(outp) v(outn) v(xvga.xcore.o1p) v(xvga.xcore.o1n) v(xvga.xcore.o2p) v(xvga.xcore.o2n)
  save v(xvga.xcore.x1_sp) v(xvga.xcore.x1_sn) v(xvga.xcore.x2_sp) v(xvga.xcore.x2_sn) v(xvga.xcore.x3_sp) v(xvga.xcore.x3_sn)
  tran 1n 6u

  * At mid gain the large-signal gain can part from the AC gain by about 1 dB (input common mode 30 mV off
  * vcmo), so a swing more than 5% off 300 mVpp sets the drive again from the transient's own swing.
  let vpp = v(outp) - v(outn)
  meas tran vout_hi max vpp from=2u to=6u
  meas tran vout_lo min vpp from=2u to=6u
  let ratio = (vout_hi - vout_lo) / 0.3
  if abs(ratio - 1) > 0.05
    let amp = $amp / ratio
    let ampn = -amp
    echo "drive at vctrl $val set again: swing ratio $&ratio"
    alter @vsp[sin] = [ 0 $&amp 1meg ]
    alter @vsn[sin] = [ 0 $&ampn 1meg ]
    tran 1n 6u
  end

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
