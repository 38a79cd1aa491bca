* Bench fixture: ADC input load of the VGA outputs
.subckt vga_load outp outn vss
Cp outp vss 1p
Cn outn vss 1p
Rdiff outp outn 50k
.ends vga_load
