* vga_degen: one quarter of a stage degeneration
.subckt vga_degen a b g0 ga gb gc g vss

XRD a b vss rsil w=0.5u l=2540u b=0
* RD quarter 34.9 kohm: the floor at slow_cold, the highest of the corners, sits about 0.3 dB under the law's
* bottom, so at every corner the bottom lies where segment 0 alone adds conductance and the later segments are off

* Segment gates sit on the stage's ladder, one dV (about 3.5 n UT) apart above g.
* In weak inversion each step multiplies a segment's conductance by about 12, so the
* segments come on in order and the bare device stays off until the upper half of the law.

* segment 0, 0.09 of the RD conductance, gate g + 4 dV
XR0A a s0a vss rppd w=0.5u l=405u b=0
XM0 s0a g0 s0b vss sg13_lv_nmos w=3.6u l=2u ng=1 ad=1.22p as=1.22p pd=7.88u ps=7.88u
* g R 3 at floor + 1.3 dB while the bare device is under 0.1 percent
XR0B s0b b vss rppd w=0.5u l=405u b=0

* segment a, 0.35 of the RD conductance, gate g + 3 dV
XRAA a saa vss rppd w=0.5u l=104u b=0
XMA saa ga sab vss sg13_lv_nmos w=2.6u l=2u ng=1 ad=0.88p as=0.88p pd=5.88u ps=5.88u
* g R 1 about 4.5 n UT above segment 0's
XRAB sab b vss rppd w=0.5u l=104u b=0

* segment b, 0.6 of the RD conductance, gate g + 2 dV
XRBA a sba vss rppd w=0.5u l=61u b=0
XMB sba gb sbb vss sg13_lv_nmos w=3.1u l=2u ng=1 ad=1.05p as=1.05p pd=6.88u ps=6.88u
* g R 1 about 2.9 n UT above segment a's
XRBB sbb b vss rppd w=0.5u l=61u b=0

* segment b2, 1.2 of the RD conductance, gate g + dV
XRCA a sca vss rppd w=0.5u l=30.4u b=0
XMC sca gc scb vss sg13_lv_nmos w=10.6u l=2u ng=2 ad=1.80p as=3.18p pd=11.28u ps=22.56u
* g R 1 about 1.7 n UT above segment b's; 1.2 RD so the segments, not the bare device, carry the law to about 14 dB
XRCB scb b vss rppd w=0.5u l=30.4u b=0

* bare top device, gate on g
XMD a g b vss sg13_lv_nmos w=24u l=1u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
* W 24 um for the ceiling at fast_hot (about 2.4 mS a quarter at vg = vdd - 0.1 V); L 1 um keeps the triode law long-channel

.ends vga_degen
