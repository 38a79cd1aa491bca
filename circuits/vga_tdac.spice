* vga_tdac: offset-binary trim DAC, pushed into pos and neg and pulled out of rpos and rneg

.subckt vga_tdac b0 b1 b2 b3 b4 b5 b6 cal pos neg rpos rneg vbgen vdd vss rl=900u

* unit current, vbgen / 16 / 160
* Only copies of the reference diode's own geometry hold their ratio over corners at these densities: eight
* W 4 um, L 2 um units in series on vbgen carried 0.41 to 0.72 uA at the three corners against 1.25 uA.
XS1 pg vbgen st1 vss sg13_lv_nmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XS2 st1 vbgen st2 vss sg13_lv_nmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XS3 st2 vbgen st3 vss sg13_lv_nmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XS4 st3 vbgen st4 vss sg13_lv_nmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XS5 st4 vbgen st5 vss sg13_lv_nmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XS6 st5 vbgen st6 vss sg13_lv_nmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XS7 st6 vbgen st7 vss sg13_lv_nmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XS8 st7 vbgen st8 vss sg13_lv_nmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XS9 st8 vbgen st9 vss sg13_lv_nmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XS10 st9 vbgen st10 vss sg13_lv_nmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XS11 st10 vbgen st11 vss sg13_lv_nmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XS12 st11 vbgen st12 vss sg13_lv_nmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XS13 st12 vbgen st13 vss sg13_lv_nmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XS14 st13 vbgen st14 vss sg13_lv_nmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XS15 st14 vbgen st15 vss sg13_lv_nmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XS16 st15 vbgen vss vss sg13_lv_nmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XPD pg pg vdd vdd sg13_lv_pmos w=320u l=8u ng=160 ad=60.8p as=61.4p pd=380.8u ps=385.4u
* 160 push-unit fingers, 3.9 nA each

* pull reference
XPRA pa pg vdd vdd sg13_lv_pmos w=64u l=8u ng=32 ad=12.16p as=12.76p pd=76.16u ps=80.76u
XPLA ng ng pa vdd sg13_lv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* brings pa toward the push units' drain level (vdd - 0.4 V), so that XPRA and they differ little in Vds
XNR ng ng vss vss sg13_lv_nmos w=16u l=40u ng=32 ad=3.04p as=3.19p pd=28.16u ps=29.76u

* cascode gates, a stack that copies the pull diode under both cascodes
XPRB vs pg vdd vdd sg13_lv_pmos w=32u l=8u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u
XNS vs vs vcn vss sg13_lv_nmos w=16u l=8u ng=16 ad=3.04p as=3.34p pd=22.08u ps=24.68u
XNC vcn vcn nb vss sg13_lv_nmos w=2.4u l=40u ng=16 ad=0.456p as=0.501p pd=8.48u ps=9.38u
XNB nb nb vss vss sg13_lv_nmos w=8u l=40u ng=16 ad=1.52p as=1.67p pd=14.08u ps=15.68u
* The pull units sit at the diode's Vds under XC, and XC's drain sits at vcn under XD, so neither sees the
* string's voltage. With a single cascode whose drain was near rpos the pull units ran 3.5 % over the push
* units at fast_hot, through that cascode's DIBL. The cascode gates leak about 1 nA at fast_hot, so they
* are biased by their own branch rather than by the pull diode.

* unit sizes
* push W 2 um, L 8 um: 1.6 % sigma a unit in weak inversion, about 0.18 LSB at the sign transition
* pull W 0.5 um, L 40 um: W/L 1/80 keeps its Vgs, and so its Vds under XC, near 0.1 V at fast_hot
* XC W 0.15 um, L 40 um, for 0.13 V of Vds at fast_hot; XD W 1 um, L 8 um
* Each bit is one instance with a finger per unit, and the kit draws its mismatch over the whole gate area as
* for separate units. Switch widths follow the bit weight: with equal minimum switches their gate leakage made
* the step at the sign transition 1.4 % large at fast_hot. The pins see only minimum gates, because W 0.5 um,
* L 0.5 um input devices drew 1.3 nA a pin at fast_hot.

* half unit, on the pos side in operation and the neg side in calibration
* The step between the modes is half an LSB down in calibration, so the successive approximation, which stops
* on the code just under calout's threshold, leaves the code within half an LSB of it in operation.
XIHA hp cal vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XIHB hp cal vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XIHC hn hp vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIHD hn hp vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPHA ph1 pg vdd vdd sg13_lv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPHB ph pg ph1 vdd sg13_lv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* two push units in series, half a unit
XPPH pos hn ph vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPNH neg hp ph vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNPH rpos hp qh vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNNH rneg hn qh vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XDH qh vs mh vss sg13_lv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCH mh vcn uh vss sg13_lv_nmos w=0.15u l=40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XUHA uh ng uh1 vss sg13_lv_nmos w=0.5u l=40u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XUHB uh1 ng vss vss sg13_lv_nmos w=0.5u l=40u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* two pull units in series, under bit 0's cascodes

* bit 0
XI0A b0n b0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XI0B b0n b0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XI0C b0p b0n vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XI0D b0p b0n vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP0 p0 pg vdd vdd sg13_lv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPP0 pos b0n p0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPN0 neg b0p p0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNP0 rpos b0p q0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNN0 rneg b0n q0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XD0 q0 vs m0 vss sg13_lv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XC0 m0 vcn u0 vss sg13_lv_nmos w=0.15u l=40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XU0 u0 ng vss vss sg13_lv_nmos w=0.5u l=40u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* bit 1
XI1A b1n b1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XI1B b1n b1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XI1C b1p b1n vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XI1D b1p b1n vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP1 p1 pg vdd vdd sg13_lv_pmos w=4u l=8u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XPP1 pos b1n p1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPN1 neg b1p p1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNP1 rpos b1p q1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNN1 rneg b1n q1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XD1 q1 vs m1 vss sg13_lv_nmos w=2u l=8u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XC1 m1 vcn u1 vss sg13_lv_nmos w=0.3u l=40u ng=2 ad=0.057p as=0.102p pd=1.06u ps=1.96u
XU1 u1 ng vss vss sg13_lv_nmos w=1u l=40u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u

* bit 2
XI2A b2n b2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XI2B b2n b2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XI2C b2p b2n vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XI2D b2p b2n vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP2 p2 pg vdd vdd sg13_lv_pmos w=8u l=8u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
XPP2 pos b2n p2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPN2 neg b2p p2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNP2 rpos b2p q2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNN2 rneg b2n q2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XD2 q2 vs m2 vss sg13_lv_nmos w=4u l=8u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u
XC2 m2 vcn u2 vss sg13_lv_nmos w=0.6u l=40u ng=4 ad=0.114p as=0.159p pd=2.12u ps=3.02u
XU2 u2 ng vss vss sg13_lv_nmos w=2u l=40u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u

* bit 3
XI3A b3n b3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XI3B b3n b3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XI3C b3p b3n vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XI3D b3p b3n vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP3 p3 pg vdd vdd sg13_lv_pmos w=16u l=8u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u
XPP3 pos b3n p3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XPN3 neg b3p p3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XNP3 rpos b3p q3 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XNN3 rneg b3n q3 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XD3 q3 vs m3 vss sg13_lv_nmos w=8u l=8u ng=8 ad=1.52p as=1.82p pd=11.04u ps=13.64u
XC3 m3 vcn u3 vss sg13_lv_nmos w=1.2u l=40u ng=8 ad=0.228p as=0.273p pd=4.24u ps=5.14u
XU3 u3 ng vss vss sg13_lv_nmos w=4u l=40u ng=8 ad=0.76p as=0.91p pd=7.04u ps=8.64u

* bit 4
XI4A b4n b4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XI4B b4n b4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XI4C b4p b4n vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XI4D b4p b4n vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP4 p4 pg vdd vdd sg13_lv_pmos w=32u l=8u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u
XPP4 pos b4n p4 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XPN4 neg b4p p4 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XNP4 rpos b4p q4 vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XNN4 rneg b4n q4 vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XD4 q4 vs m4 vss sg13_lv_nmos w=16u l=8u ng=16 ad=3.04p as=3.34p pd=22.08u ps=24.68u
XC4 m4 vcn u4 vss sg13_lv_nmos w=2.4u l=40u ng=16 ad=0.456p as=0.501p pd=8.48u ps=9.38u
XU4 u4 ng vss vss sg13_lv_nmos w=8u l=40u ng=16 ad=1.52p as=1.67p pd=14.08u ps=15.68u

* bit 5
XI5A b5n b5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XI5B b5n b5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XI5C b5p b5n vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XI5D b5p b5n vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP5 p5 pg vdd vdd sg13_lv_pmos w=64u l=8u ng=32 ad=12.16p as=12.76p pd=76.16u ps=80.76u
XPP5 pos b5n p5 vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 ad=1.632p as=1.632p pd=10.28u ps=10.28u
XPN5 neg b5p p5 vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 ad=1.632p as=1.632p pd=10.28u ps=10.28u
XNP5 rpos b5p q5 vss sg13_lv_nmos w=4.8u l=0.13u ng=1 ad=1.632p as=1.632p pd=10.28u ps=10.28u
XNN5 rneg b5n q5 vss sg13_lv_nmos w=4.8u l=0.13u ng=1 ad=1.632p as=1.632p pd=10.28u ps=10.28u
XD5 q5 vs m5 vss sg13_lv_nmos w=32u l=8u ng=32 ad=6.08p as=6.38p pd=44.16u ps=46.76u
XC5 m5 vcn u5 vss sg13_lv_nmos w=4.8u l=40u ng=32 ad=0.912p as=0.957p pd=16.96u ps=17.86u
XU5 u5 ng vss vss sg13_lv_nmos w=16u l=40u ng=32 ad=3.04p as=3.19p pd=28.16u ps=29.76u

* bit 6
XI6A b6n b6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XI6B b6n b6 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XI6C b6p b6n vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XI6D b6p b6n vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP6 p6 pg vdd vdd sg13_lv_pmos w=128u l=8u ng=64 ad=24.32p as=24.92p pd=152.3u ps=156.9u
* The sign bit's current runs the other way, pushed in at the string end and pulled out at the gate end of the
* other side's resistor, so that the 63 units of bits 0 to 5 and its 64 leave both outputs at their string
* ends on average: with every bit the same way round both sat 3.1 mV above rip and rin, and the replica's
* sources as much above the stages', which raised the chain's dB-linearity error from 0.18 to 0.42 dB at tt.
XPP6 rneg b6n p6 vdd sg13_lv_pmos w=9.6u l=0.13u ng=1 ad=3.264p as=3.264p pd=19.88u ps=19.88u
XPN6 rpos b6p p6 vdd sg13_lv_pmos w=9.6u l=0.13u ng=1 ad=3.264p as=3.264p pd=19.88u ps=19.88u
XNP6 neg b6p q6 vss sg13_lv_nmos w=9.6u l=0.13u ng=1 ad=3.264p as=3.264p pd=19.88u ps=19.88u
XNN6 pos b6n q6 vss sg13_lv_nmos w=9.6u l=0.13u ng=1 ad=3.264p as=3.264p pd=19.88u ps=19.88u
XD6 q6 vs m6 vss sg13_lv_nmos w=64u l=8u ng=64 ad=12.16p as=12.46p pd=88.32u ps=90.92u
XC6 m6 vcn u6 vss sg13_lv_nmos w=9.6u l=40u ng=64 ad=1.824p as=1.869p pd=33.92u ps=34.82u
XU6 u6 ng vss vss sg13_lv_nmos w=32u l=40u ng=64 ad=6.08p as=6.23p pd=56.32u ps=57.92u

* resistors, LSB = 2 I_unit R
XRP rpos pos vss rsil w=0.5u l={rl} b=0
XRN rneg neg vss rsil w=0.5u l={rl} b=0

.ends vga_tdac
