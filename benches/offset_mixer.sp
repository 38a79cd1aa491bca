VGA residual output offset at maximum gain with 10 mV of differential DC offset from the mixer, either sign
.include ../circuits/vga.spice
.include fixture.spice

Vdd vdd 0 {vdd}
Iref vdd ibias 10u
Vctl ctl 0 1.0
Rctl ctl vctrl 10k
Vsp srcp vcmo dc 5m
Vsn srcn vcmo dc -5m
Rsp srcp inp 500
Rsn srcn inn 500
Xvga inp inn outp outn vctrl ibias vcmo vdd 0 vga
Xload outp outn 0 vga_load

.control
set num_threads=1
* the loop's settled state is its operating point: the integrating capacitor is open at DC and vc is held
* by the OTA alone (startup.sp shows the loop settling in time)
op
let vout = v(outp) - v(outn)
let vcdiff = v(xvga.vc) - v(xvga.vcref)
let positive_mv = abs(vout) * 1000
let vc_vcref_pos_mv = vcdiff * 1000
echo "vos_mixer_pos_mv = $&positive_mv"
echo "vc_vcref_pos_mv = $&vc_vcref_pos_mv"
set positive = "$&positive_mv"

alter vsp dc = -5m
alter vsn dc = 5m
op
let vout = v(outp) - v(outn)
let vcdiff = v(xvga.vc) - v(xvga.vcref)
let negative_mv = abs(vout) * 1000
let vc_vcref_neg_mv = vcdiff * 1000
echo "vos_mixer_neg_mv = $&negative_mv"
echo "vc_vcref_neg_mv = $&vc_vcref_neg_mv"
let vos_mixer_mv = max(negative_mv, $positive)
echo "vos_mixer_mv = $&vos_mixer_mv"
.endc
.end
