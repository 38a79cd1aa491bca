* Bench fixture: the reference current and the ADC input load of the VGA

* ibias as the chip's reference generator makes it: a bandgap voltage across rsil on the same die, so the
* current follows 1/rsil over process and temperature (10 uA at tt, 27 C); the bench supplies vbg
.subckt vga_iref vbg ibias vdd vss
Vsense vbg rt 0
XRT rt vss vss rsil w=1u l=17490u b=0
Fcopy vdd ibias Vsense 1
.ends vga_iref

.subckt vga_load outp outn vss
Cp outp vss 1p
Cn outn vss 1p
Rdiff outp outn 50k
.ends vga_load
