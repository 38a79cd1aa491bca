VGA gain at the two ends and the centre of the law, for the mismatch runs by group
.include vga.spice
.include fixture.spice
.include trim_pins.spice

Vdd vdd 0 {vdd}
Vbg vbg 0 1.2
Xref vbg ibias vdd 0 vga_iref
Vctl ctl 0 1.0
Rctl ctl vctrl 10k
Vsp srcp vcmo dc 0 ac 0.5
Vsn srcn vcmo dc 0 ac 0.5 180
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

alter vctl dc = 0.2
ac lin 1 300k 300k
let g = db(v(outp) - v(outn))
echo "gain_0p2_db = $&g"
destroy all
alter vctl dc = 0.6
ac lin 1 300k 300k
let g = db(v(outp) - v(outn))
echo "gain_0p6_db = $&g"
destroy all
alter vctl dc = 1.0
ac lin 1 300k 300k
let g = db(v(outp) - v(outn))
echo "gain_1p0_db = $&g"
.endc
.end
