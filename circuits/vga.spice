* vga: dB-linear VGA with continuous-time offset cancellation, one I or Q path
.include vga_core.spice
.include vga_ctrl.spice
.include vga_dcoc.spice
.include vga_bias.spice

.subckt vga inp inn outp outn vctrl ibias vcmo cal calhi calrst calout ti0 ti1 ti2 ti3 ti4 ti5 ti6 to0 to1 to2
+ to3 to4 to5 to6 vdd vss
Xcore inp inn outp outn vg vc vcref vbn vbna vdd vss vga_core
Xctrl vctrl vg vg vi vi vcmo vbn vbna vcref vbgen cal calhi calrst calout ti0 ti1 ti2 ti3 ti4 ti5 ti6 to0 to1 to2
+ to3 to4 to5 to6 vdd vss vga_ctrl
Xdcoc outp outn vc vbota vdd vss vga_dcoc
Xbias ibias vbn vbna vbgen vbota vcref vcmo vcmi trs trs cmb cmb vdd vss vga_bias

.ends vga
