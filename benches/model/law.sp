Model bench: the servoed replica stage of vga_ctrl against vctrl
.include model_cells.spice
.include trim_pins.spice

Vdd vdd 0 {vdd}
Vbg vbg 0 1.2
Xref vbg ibias vdd 0 vga_iref
Vctl ctl 0 0.6
Rctl ctl vctrl 10k
Xctrl vctrl vg vg vi vi vcmo vbn vbna vcref vbgen cal calhi calrst calout ti0 ti1 ti2 ti3 ti4 ti5 ti6 to0 to1 to2
+ to3 to4 to5 to6 vdd 0 vga_ctrl
Xbias ibias vbn vbna vbgen vbota vcref vcmo vcmi trs trs cmb cmb vdd 0 vga_bias

.control
set num_threads=1

* trims found in calibration, then normal mode at the found codes
set ctrl = xctrl
.include trim_search.inc

op
dc vctl 0.2 1.0 0.05
let gain = (v(xctrl.rop) - v(xctrl.ron)) / (v(xctrl.rip) - v(xctrl.rin))
let vgate = v(vg)
wrdata law.txt gain vgate
.endc
.end
