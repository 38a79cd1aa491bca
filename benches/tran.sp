VGA whole chain in time: 1 MHz tone, vctrl stepped 0.2, 0.6, 1.0 V
.include ../circuits/vga.spice
.include fixture.spice
.include trim_pins.spice

Vdd vdd 0 {vdd}
Vbg vbg 0 1.2
Xref vbg ibias vdd 0 vga_iref
Vctl ctl 0 pwl(0 0.2 30u 0.2 31u 0.6 60u 0.6 61u 1.0)
Rctl ctl vctrl 10k
Vsp srcp vcmo dc 0 sin(0 0.625m 1meg)
Vsn srcn vcmo dc 0 sin(0 -0.625m 1meg)
Rsp srcp inp 500
Rsn srcn inn 500
Xvga inp inn outp outn vctrl ibias vcmo cal calhi calrst calout ti0 ti1 ti2 ti3 ti4 ti5 ti6 to0 to1 to2 to3 to4
+ to5 to6 vdd 0 vga
Xload outp outn 0 vga_load

.control
set num_threads=1

* trims found in calibration, then normal mode at the found codes
set ctrl = xvga.xctrl
.include trim_search.inc

tran 2n 90u 0 5n
let vout = v(outp) - v(outn)
linearize vout
wrdata tran.txt vout
.endc
.end
