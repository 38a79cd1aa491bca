VGA start-up: supply and reference ramp from 0 V, vctrl 1.0 V
.include ../circuits/vga.spice
.include fixture.spice

Vdd vdd 0 pwl(0 0 10u {vdd})
Vbg vbg 0 pwl(0 0 10u 1.2)
Xref vbg ibias vdd 0 vga_iref
Vctl ctl 0 pwl(0 0 10u 1.0)
Rctl ctl vctrl 10k
Rsp vcmo inp 500
Rsn vcmo inn 500
* trims at the middle codes, normal mode
Xvga inp inn outp outn vctrl ibias vcmo 0 0 0 calout 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd vdd 0 vga
Xload outp outn 0 vga_load

.control
set num_threads=1
tran 1u 6m 0 2u
let vout = v(outp) - v(outn)
let vcdiff = v(xvga.vc) - v(xvga.vcref)
meas tran vos_end avg vout from=5.8m to=6m
meas tran vc_vcref_end avg vcdiff from=5.8m to=6m
linearize vout
wrdata startup.txt vout
.endc
.end
