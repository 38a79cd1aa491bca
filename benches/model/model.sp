Model bench: the Verilog-A model's gain against vctrl and its frequency response
.include model_params.spice

Vcm vcmo 0 {vdd - 0.4}
Vsn srcn vcmo dc 0 ac 0.5 180
Vsp srcp srcn dc 0 ac 1
Rsp srcp inp 500
Rsn srcn inn 500
Vctl vctrl 0 1.0
Nvga inp inn outp outn vctrl vcmo vga_fitted
Xload outp outn 0 vga_load

.control
set num_threads=1
pre_osdi vga.osdi
shell rm -f model.txt
set appendwrite
foreach vset 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0
  alter vctl dc = $vset
  ac lin 1 300k 300k
  let vcontrol = $vset
  let gain = db(v(outp) - v(outn))
  wrdata model.txt vcontrol gain
  destroy all
end
unset appendwrite

alter vctl dc = 1.0
ac dec 40 10 1g
let gain = db(v(outp) - v(outn))
wrdata model_ac.txt gain

* offset loop closed, DC input offset swept at maximum gain
dc vsp 0 60m 1m
let vout = v(outp) - v(outn)
wrdata model_range_pos.txt vout
dc vsp 0 -60m -1m
let vout = v(outp) - v(outn)
wrdata model_range_neg.txt vout
.endc
.end
