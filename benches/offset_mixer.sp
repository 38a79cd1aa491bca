VGA residual output offset at maximum gain against the mixer's differential DC offset, either sign
.include ../circuits/vga.spice
.include fixture.spice

Vdd vdd 0 {vdd}
Vbg vbg 0 1.2
Xref vbg ibias vdd 0 vga_iref
Vctl ctl 0 1.0
Rctl ctl vctrl 10k
Vsp srcp vcmo dc 0
Esn srcn vcmo srcp vcmo -1
Rsp srcp inp 500
Rsn srcn inn 500
* trims at the middle codes, normal mode
Xvga inp inn outp outn vctrl ibias vcmo 0 0 0 calout 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd vdd 0 vga
Xload outp outn 0 vga_load

.control
set num_threads=1
shell rm -f mixer_pos.txt mixer_neg.txt

* The loop's settled state is its operating point: the integrating capacitor is open at DC and vc is held
* by the OTA alone (startup.sp shows the loop settling in time). Each sign is a DC sweep out from zero, so
* every point starts from the settled loop of the one before; a lone operating point at +10 mV once failed
* at slow_cold and ngspice's transient fallback left vc at 0 V.
* The mixer offset is twice vsp: 0 to 30 mV in 5 mV steps.
dc vsp 0 15m 2.5m
let mixer_mv = 2000 * v(srcp, vcmo)
let out_mv = 1000 * (v(outp) - v(outn))
let vc_vcref_mv = 1000 * (v(xvga.vc) - v(xvga.vcref))
wrdata mixer_pos.txt mixer_mv out_mv vc_vcref_mv
destroy all

dc vsp 0 -15m -2.5m
let mixer_mv = 2000 * v(srcp, vcmo)
let out_mv = 1000 * (v(outp) - v(outn))
let vc_vcref_mv = 1000 * (v(xvga.vc) - v(xvga.vcref))
wrdata mixer_neg.txt mixer_mv out_mv vc_vcref_mv
.endc
.end
