* vga_degen: one quarter of a stage degeneration
.subckt vga_degen a b g vss

XRD a b vss rsil w=0.5u l=2660u b=0
* RD quarter 36.5 kohm, floor -2 dB over the chain at slow_cold with every MD off

* segment 0, 0.08 of the RD conductance
XR0A a s0a vss rppd w=0.5u l=444u b=0
XM0 s0a g s0b vss sg13_lv_nmos w=10u l=2u ng=2 ad=1.90p as=3.40p pd=10.76u ps=21.36u
* largest W R product, so it turns on first and lifts the floor by about 1.5 dB on its resistor
XR0B s0b b vss rppd w=0.5u l=444u b=0

* segment a, 0.5 of the RD conductance
XRAA a saa vss rppd w=0.5u l=71u b=0
XMA saa g sab vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* W R 1/15 of segment 0, about 90 mV later at one gate
XRAB sab b vss rppd w=0.5u l=71u b=0

* segment b, 1.0 of the RD conductance
XRBA a sba vss rppd w=0.5u l=35.5u b=0
XMB sba g sbb vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* half the W R of segment a
XRBB sbb b vss rppd w=0.5u l=35.5u b=0

* segment b2, 3 of the RD conductance
XRCA a sca vss rppd w=0.5u l=11.7u b=0
XMC sca g scb vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
* two thirds of the W R of segment b
XRCB scb b vss rppd w=0.5u l=11.7u b=0

* bare top device
XMD a g b vss sg13_lv_nmos w=24u l=1u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
* W 24 um for the ceiling at fast_hot (about 2.4 mS a quarter at vg = vdd - 0.1 V); L 1 um keeps the triode law long-channel

.ends vga_degen
