* vga_dcoc: offset-cancellation integrator on the chain output
.include vga_ota.spice
.subckt vga_dcoc outp outn vc vbota vdd vss

* transconductor
XOTA outp outn vc vbota vdd vss vga_ota

* integrating capacitor
* 4800 um2 thick oxide, 19 pF at vc 0.88 V (tt) for a 1.8 kHz corner with A_fwd 2.7
* Gate on vc, source, drain and body on vss: the only connection of this device that inverts at vc 0.65 to 1.3 V.
* Below about 0.65 V (slow_cold) it falls into depletion, a quarter of its C.
XCI vss vc vss vss sg13_hv_nmos w=20u l=20u ng=1 m=12 ad=6.8p as=6.8p pd=40.68u ps=40.68u

* wire, vc to three stages
CW1 vc vss 5f

.ends vga_dcoc
