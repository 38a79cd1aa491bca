VGA residual output offset at maximum gain, loop closed and settled, no signal
.include ../circuits/vga.spice
.include fixture.spice

Vdd vdd 0 {vdd}
Vbg vbg 0 1.2
Xref vbg ibias vdd 0 vga_iref
Vctl ctl 0 1.0
Rctl ctl vctrl 10k
Rsp vcmo inp 500
Rsn vcmo inn 500
* trims at the middle codes, normal mode
Xvga inp inn outp outn vctrl ibias vcmo 0 0 0 calout 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd vdd 0 vga
Xload outp outn 0 vga_load

.control
set num_threads=1
* the loop's settled state is its operating point: the integrating capacitor is open at DC and vc is held
* by the OTA alone (startup.sp shows the loop settling in time)
op
let cap_gate_na = @n.xvga.xdcoc.xci.nsg13_hv_nmos[ige] * 1e9
echo "integrating capacitor gate current (nA, at the operating point) = $&cap_gate_na"
let vout = v(outp) - v(outn)
let vcdiff = v(xvga.vc) - v(xvga.vcref)
let vos_mv = abs(vout) * 1000
let vc_vcref_mv = vcdiff * 1000
echo "vos_mv = $&vos_mv"
echo "vc_vcref_mv = $&vc_vcref_mv"
.endc
.end
