VGA gain against vctrl at 300 kHz, with and without 1 uA drawn from vcmo
.include ../circuits/vga.spice
.include fixture.spice

.param cmshift=0
Vdd vdd 0 {vdd}
Iref vdd ibias 10u
Vctl ctl 0 1.0
Rctl ctl vctrl 10k
Vsp srcp vcmo dc {cmshift} ac 0.5
Vsn srcn vcmo dc {cmshift} ac 0.5 180
Rsp srcp inp 500
Rsn srcn inn 500
Icm vcmo 0 0
Xvga inp inn outp outn vctrl ibias vcmo vdd 0 vga
Xload outp outn 0 vga_load

.control
set num_threads=1
set appendwrite
shell rm -f gain.txt gain_load.txt

* MD overdrive of each stage at the gain ends
foreach val 0.2 1.0
  alter vctl dc = $val
  op
  let md1 = @n.xvga.xcore.x1.xd1.xmd.nsg13_lv_nmos[vgs] - @n.xvga.xcore.x1.xd1.xmd.nsg13_lv_nmos[vth]
  let md2 = @n.xvga.xcore.x2.xd1.xmd.nsg13_lv_nmos[vgs] - @n.xvga.xcore.x2.xd1.xmd.nsg13_lv_nmos[vth]
  let md3 = @n.xvga.xcore.x3.xd1.xmd.nsg13_lv_nmos[vgs] - @n.xvga.xcore.x3.xd1.xmd.nsg13_lv_nmos[vth]
  let vg = v(xvga.vg)
  echo "md_vgs_vth_v at vctrl $val: stage1 = $&md1 stage2 = $&md2 stage3 = $&md3 vg = $&vg"
  let cm1 = (v(xvga.xcore.o1p) + v(xvga.xcore.o1n)) / 2 - v(vcmo)
  let cm2 = (v(xvga.xcore.o2p) + v(xvga.xcore.o2n)) / 2 - v(vcmo)
  let cm3 = (v(outp) + v(outn)) / 2 - v(vcmo)
  let src1 = v(xvga.xcore.x1.sp) - v(xvga.xctrl.sf)
  let src2 = v(xvga.xcore.x2.sp) - v(xvga.xctrl.sf)
  let src3 = v(xvga.xcore.x3.sp) - v(xvga.xctrl.sf)
  echo "output_cm_minus_vcmo_v at vctrl $val: stage1 = $&cm1 stage2 = $&cm2 stage3 = $&cm3"
  echo "source_minus_replica_source_v at vctrl $val: stage1 = $&src1 stage2 = $&src2 stage3 = $&src3"
  destroy all
end

foreach load 0 1u
  alter icm dc = $load
  foreach val 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0
    alter vctl dc = $val
    op
    let vgop = v(xvga.vg)
    set vgval = $&vgop
    ac lin 1 300k 300k
    let vset = $val
    let gain = db(v(outp) - v(outn))
    if $load = 0
      wrdata gain.txt vset gain
      echo "gain_at_$val = $&gain vg = $vgval"
    else
      wrdata gain_load.txt vset gain
    end
    destroy all
  end
end
.endc
.end
