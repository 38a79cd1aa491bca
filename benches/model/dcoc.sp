Model bench: the offset loop's transconductance and integrating capacitor at vcref
.include model_cells.spice

Vdd vdd 0 {vdd}
Vbg vbg 0 1.2
Xref vbg ibias vdd 0 vga_iref
Xbias ibias vbn vbna vbgen vbota vcref vcmo vcmi trs trs cmb cmb vdd 0 vga_bias

* outputs of the chain at the common mode, vc held at vcref through a probe
Vsp outp vcmo dc 0 ac 0.5
Vsn outn vcmo dc 0 ac 0.5 180
Ehold hold 0 vcref 0 1
Vc vc hold dc 0 ac 0
Xdcoc outp outn vc vbota vdd 0 vga_dcoc

.control
set num_threads=1
op
ac lin 1 100 100
let gm_ota = mag(i(vc))
set gm_ota = "$&gm_ota"
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @vc[acmag] = 1
ac lin 1 100 100
let gout = -real(i(vc))
let cint = -imag(i(vc)) / (2 * pi * 100)
echo "dcoc gm_ota $gm_ota gout $&gout cint $&cint"

* output range: the OTA fully steered either way, vc swept about vcref
alter @vc[acmag] = 0
alter vsp dc = 0.05
alter vsn dc = -0.05
dc vc -0.8 0.8 0.01
let iout = i(vc)
wrdata dcoc_up.txt iout
alter vsp dc = -0.05
alter vsn dc = 0.05
dc vc -0.8 0.8 0.01
let iout = i(vc)
wrdata dcoc_down.txt iout
.endc
.end
