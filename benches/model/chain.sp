Model bench: the three stages with vg forced and the offset loop open
.include model_cells.spice

Vdd vdd 0 {vdd}
Vbg vbg 0 1.2
Xref vbg ibias vdd 0 vga_iref
Xbias ibias vbn vbna vbgen vbota vcref vcmo vcmi trs trs cmb cmb vdd 0 vga_bias
Xcore inp inn outp outn vg vc vcref vbn vbna vdd 0 vga_core
Xload outp outn 0 vga_load

* differential source: srcp rides on srcn so that one DC sweep moves the difference
Vsn srcn vcmo dc 0 ac 0.5 180
Vsp srcp srcn dc 0 ac 1
Rsp srcp inp 500
Rsn srcn inn 500

* the servo's vg at vctrl 0.2, 0.6 and 1.0 (law.txt), written in by scripts/model_bench.py
Vg vg 0 @vg_top@
Vc vc vcref dc 0 ac 0

.control
set num_threads=1
shell rm -f chain_points.txt
set appendwrite
foreach vset @vg_points@
  alter vg dc = $vset
  ac lin 1 300k 300k
  let vgate = $vset
  let gain = db(v(outp) - v(outn))
  wrdata chain_points.txt vgate gain
  destroy all
end
unset appendwrite

* top of the law: poles, forward gain of the offset loop, large signal, auxiliary range
alter vg dc = @vg_top@
ac dec 20 10k 300meg
let gain = db(v(outp) - v(outn))
wrdata chain_ac.txt gain
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @vc[acmag] = 1
ac lin 1 10k 10k
let afwd = mag(v(outp) - v(outn))
echo "chain afwd_top $&afwd"
dc vsp -20m 20m 0.5m
let vout = v(outp) - v(outn)
wrdata chain_dc.txt vout
dc vc -0.6 0.6 0.02
let vstage1 = v(xcore.o1p) - v(xcore.o1n)
wrdata chain_vc.txt vstage1
.endc
.end
