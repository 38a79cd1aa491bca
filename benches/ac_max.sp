VGA frequency response at maximum gain, offset loop closed
.include ../circuits/vga.spice
.include fixture.spice

Vdd vdd 0 {vdd}
Vbg vbg 0 1.2
Xref vbg ibias vdd 0 vga_iref
Vctl ctl 0 1.0
Rctl ctl vctrl 10k
Vsp srcp vcmo dc 0 ac 0.5
Vsn srcn vcmo dc 0 ac 0.5 180
Rsp srcp inp 500
Rsn srcn inn 500
* trims at the middle codes, normal mode
Xvga inp inn outp outn vctrl ibias vcmo 0 0 0 calout 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd vdd 0 vga
Xload outp outn 0 vga_load

.control
set num_threads=1
op
ac dec 20 100 1g
let gain = db(v(outp) - v(outn))
wrdata ac_max.txt gain
.endc
.end
