Model bench: the whole VGA's gain against vctrl at 300 kHz and its offset range at maximum gain
.include model_cells.spice

Vdd vdd 0 {vdd}
Vbg vbg 0 1.2
Xref vbg ibias vdd 0 vga_iref
Vctl ctl 0 1.0
Rctl ctl vctrl 10k
Vsn srcn vcmo dc 0 ac 0.5 180
Vsp srcp srcn dc 0 ac 1
Rsp srcp inp 500
Rsn srcn inn 500
* trims at the middle codes, normal mode: at a corner the search lands within a code of them, and the model's
* law comes from the law deck, which searches
Xvga inp inn outp outn vctrl ibias vcmo 0 0 0 calout 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd vdd 0 vga
Xload outp outn 0 vga_load

.control
set num_threads=1

shell rm -f reference.txt
set appendwrite
foreach vset 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0
  alter vctl dc = $vset
  ac lin 1 300k 300k
  let vcontrol = $vset
  let gain = db(v(outp) - v(outn))
  wrdata reference.txt vcontrol gain
  destroy all
end
unset appendwrite

* offset loop closed, DC input offset swept at maximum gain
dc vsp 0 60m 1m
let vout = v(outp) - v(outn)
wrdata range_pos.txt vout
dc vsp 0 -60m -1m
let vout = v(outp) - v(outn)
wrdata range_neg.txt vout
.endc
.end
