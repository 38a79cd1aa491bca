VGA gain against vctrl at 300 kHz, with and without 1 uA drawn from vcmo
.include ../circuits/vga.spice
.include fixture.spice
.include trim_pins.spice

.param cmshift=0
Vdd vdd 0 {vdd}
Vbg vbg 0 1.2
Xref vbg ibias vdd 0 vga_iref
Vctl ctl 0 1.0
Rctl ctl vctrl 10k
Vsp srcp vcmo dc {cmshift} ac 0.5
Vsn srcn vcmo dc {cmshift} ac 0.5 180
Rsp srcp inp 500
Rsn srcn inn 500
Icm vcmo 0 0
Xvga inp inn outp outn vctrl ibias vcmo cal calhi calrst calout ti0 ti1 ti2 ti3 ti4 ti5 ti6 to0 to1 to2 to3 to4
+ to5 to6 vdd 0 vga
Xload outp outn 0 vga_load

.control
set num_threads=1

* trims found in calibration, then normal mode at the found codes
set ctrl = xvga.xctrl
.include trim_search.inc

set appendwrite
shell rm -f gain.txt gain_load.txt

foreach load 0 1u
  alter icm dc = $load
  foreach val 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0
    alter vctl dc = $val

    * servo and replica at the ends and the centre of the law (each operating point costs about 25 s
    * with the extracted core, so the other points take only the AC analysis's own)
    set diag = 0
    if $load = 0
      if $val = 0.2
        set diag = 1
      end
      if $val = 0.6
        set diag = 1
      end
      if $val = 1.0
        set diag = 1
      end
    end
    if $diag = 1
      op
      let error = 1000 * ((v(xvga.xctrl.rop) - v(xvga.xctrl.ron)) - (v(xvga.xctrl.refp) - v(xvga.xctrl.refn)))
      let headroom = v(vdd) - v(xvga.vg)
      let vds1 = v(xvga.xctrl.ron) - v(xvga.xctrl.xrep.sp)
      let vds2 = v(xvga.xctrl.rop) - v(xvga.xctrl.xrep.sn)
      let vds = (vds1 + vds2 - abs(vds1 - vds2)) / 2
      let delta = 1000 * (v(xvga.xctrl.rip) - v(xvga.xctrl.rin))
      echo "servo at vctrl $val: servo_error_mv = $&error vdd_minus_vg_v = $&headroom replica_pair_vds_v = $&vds replica_input_mv = $&delta"
      let outcm = (v(xvga.xctrl.rop) + v(xvga.xctrl.ron)) / 2
      let srccm = (v(xvga.xctrl.xrep.sp) + v(xvga.xctrl.xrep.sn)) / 2
      let o1 = 1000 * ((v(xvga.xcore.o1p) + v(xvga.xcore.o1n)) / 2 - outcm)
      let o2 = 1000 * ((v(xvga.xcore.o2p) + v(xvga.xcore.o2n)) / 2 - outcm)
      let o3 = 1000 * ((v(outp) + v(outn)) / 2 - outcm)
      let s1 = 1000 * ((v(xvga.xcore.x1_sp) + v(xvga.xcore.x1_sn)) / 2 - srccm)
      let s2 = 1000 * ((v(xvga.xcore.x2_sp) + v(xvga.xcore.x2_sn)) / 2 - srccm)
      let s3 = 1000 * ((v(xvga.xcore.x3_sp) + v(xvga.xcore.x3_sn)) / 2 - srccm)
      echo "common mode against the replica at vctrl $val (mV): output1 = $&o1 output2 = $&o2 output3 = $&o3 source1 = $&s1 source2 = $&s2 source3 = $&s3"
    end

    ac lin 1 300k 300k
    let vset = $val
    let gain = db(v(outp) - v(outn))
    if $load = 0
      wrdata gain.txt vset gain
      echo "gain at vctrl $val: gain_db = $&gain"
    else
      wrdata gain_load.txt vset gain
    end
    destroy all
  end
end
.endc
.end
