* vga_degen: one quarter of a stage degeneration
.subckt vga_degen a b g vss
XMD a g b vss sg13_lv_nmos w=12u l=1u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
* triode MD quarter, W 12 um for 41 dB over the chain at vg = vdd - 0.15 V (w=6u gives 39.7 dB); L 1 um keeps the triode law long-channel
XRD a b vss rsil w=0.5u l=2430u b=0
* RD quarter, 33.5 kohm for -1 dB over the chain with MD off
.ends vga_degen
