VGA frequency response at maximum gain with -10 mV of mixer offset, where vc sits under vcref
.include ../circuits/vga.spice
.include fixture.spice

Vdd vdd 0 {vdd}
Vbg vbg 0 1.2
Xref vbg ibias vdd 0 vga_iref
Vctl ctl 0 1.0
Rctl ctl vctrl 10k
Vsp srcp vcmo dc -5m ac 0.5
Esn srcn vcmo srcp vcmo -1
Rsp srcp inp 500
Rsn srcn inn 500
* trims at the middle codes, normal mode
Xvga inp inn outp outn vctrl ibias vcmo 0 0 0 calout 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd vdd 0 vga
Xload outp outn 0 vga_load

* Starting guess for vc, about 0.15 V under vcref: without it the operating point at slow_cold failed gmin and
* source stepping, and ngspice's transient fallback left vc 0.68 V under vcref.
.nodeset v(xvga.vc)={vdd-0.545}

.control
set num_threads=1
shell rm -f ac_mixer.txt

* At slow_cold the integrating capacitor is in depletion here and the corner rises. The settled vc comes
* from a sweep out from zero; the AC analysis's own operating point must agree with it.
dc vsp 0 -5m -2.5m
let settled = 1000 * (v(xvga.vc) - v(xvga.vcref))
let settled_end = settled[2]
set settled_mv = "$&settled_end"
destroy all
op
let vc_vcref_mv = 1000 * (v(xvga.vc) - v(xvga.vcref))
echo "vc_vcref_mv = $&vc_vcref_mv"
let apart = abs(vc_vcref_mv - ($settled_mv))
if apart < 2
  ac dec 20 100 1g
  let gain = db(v(outp) - v(outn))
  wrdata ac_mixer.txt gain
else
  echo "the operating point lies $&apart mV of vc from the sweep's: no response written"
end
.endc
.end
