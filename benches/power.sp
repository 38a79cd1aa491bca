VGA supply power at maximum gain, from a transient, bench reference included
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
tran 1u 200u
let supply_mw_t = -v(vdd) * i(vdd) * 1000
meas tran supply_mw avg supply_mw_t from=150u to=200u
.endc
.end
