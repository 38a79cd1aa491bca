VGA input-referred noise at 1 MHz and maximum gain, source resistors noiseless
.include ../circuits/vga.spice
.include fixture.spice

Vdd vdd 0 {vdd}
Vbg vbg 0 1.2
Xref vbg ibias vdd 0 vga_iref
Vctl ctl 0 1.0
Rctl ctl vctrl 10k noisy=0
Vin srcp vcmo dc 0 ac 1
Rsp srcp inp 500 noisy=0
Rsn vcmo inn 500 noisy=0
* trims at the middle codes, normal mode
Xvga inp inn outp outn vctrl ibias vcmo 0 0 0 calout 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd vdd 0 vga
Xload outp outn 0 vga_load

.control
set num_threads=1
op
noise v(outp,outn) vin lin 1 1meg 1meg
setplot noise1
let input_nv = inoise_spectrum * 1e9
let output_nv = onoise_spectrum * 1e9
echo "input_nv = $&input_nv"
echo "output_nv = $&output_nv"
.endc
.end
