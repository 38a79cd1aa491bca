* vga_stage: degenerated NMOS pair with auxiliary offset pair
.include vga_degen.spice

.subckt vga_stage inp inn outp outn vg vc vcref vbn vbna vdd vss

* input pair
XM1 outn inp sp vss sg13_lv_nmos w=72u l=0.3u ng=12 ad=10.4p as=12.2p pd=7.2u ps=8.4u
* gm/ID 22.7 at 75 uA, 27 C, 18.9 at ff, 85 C; L 0.3 um trades ro (8.8 kohm) against Vgs (0.28 V at ff, 85 C)
XM2 outp inn sn vss sg13_lv_nmos w=72u l=0.3u ng=12 ad=10.4p as=12.2p pd=7.2u ps=8.4u
* as XM1

* split tails, 6 vbn units a side
XTP1 sp vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTP2 sp vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTP3 sp vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTP4 sp vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTP5 sp vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTP6 sp vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTN1 sn vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTN2 sn vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTN3 sn vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTN4 sn vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTN5 sn vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTN6 sn vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* degeneration, four quarters
XD1 sp sn vg vss vga_degen
XD2 sp sn vg vss vga_degen
XD3 sp sn vg vss vga_degen
XD4 sp sn vg vss vga_degen

* loads
XRLP vdd outp vss rsil w=1u l=760u b=0
* 5.3 kohm, 0.40 V drop at 75 uA
XRLN vdd outn vss rsil w=1u l=760u b=0
* as XRLP

* auxiliary pair
XA1 outp vc ap vss sg13_lv_nmos w=1u l=1.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* strong inversion keeps the source 0.14 V up at ss, -20 C and 0.17 V under the output peak at ff, 85 C
XA2 outn vcref an vss sg13_lv_nmos w=1u l=1.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* as XA1
XRA ap an vss rsil w=0.5u l=2850u b=0
* 40 kohm sets gm_aux RL near 0.1

* auxiliary tail, 2 + 2 vbna units
XTA1 ap vbna vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTA2 ap vbna vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTA3 an vbna vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTA4 an vbna vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* wire
CWP outp vss 5f
CWN outn vss 5f
CWSP sp vss 3f
CWSN sn vss 3f

.ends vga_stage
