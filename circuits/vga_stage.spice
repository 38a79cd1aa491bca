* vga_stage: degenerated NMOS pair with auxiliary offset pair
.include vga_degen.spice

.subckt vga_stage inp inn outp outn vg vc vcref vbn vbna vdd vss

* input pair
XM1 outn inp sp vss sg13_lv_nmos w=96u l=0.3u ng=16 ad=18.24p as=20.04p pd=102.08u ps=114.68u
* widest pair whose Vgs (0.243 V at ff, 85 C, 1.08 V) leaves 0.10 V of Vds at the law's bottom peak; gm/ID 20.1 and ro 6.5 kohm at fast_hot
XM2 outp inn sn vss sg13_lv_nmos w=96u l=0.3u ng=16 ad=18.24p as=20.04p pd=102.08u ps=114.68u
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

* gate ladder, vg + 4 dV at the top
* The current is a vbn copy (T over rsil), so dV = I R in rsil tracks n UT at every corner.
XLN1 lpb vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* one eighth of a tail unit, about 1.56 uA
XLPD lpb lpb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XLP1 g0 lpb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XLP2 g0 lpb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* two diode copies source 3.1 uA into the top
XRL1 g0 ga vss rsil w=0.5u l=1900u b=0
XRL2 ga gb vss rsil w=0.5u l=1900u b=0
XRL3 gb gc vss rsil w=0.5u l=1900u b=0
XRL4 gc vg vss rsil w=0.5u l=1900u b=0
* 26.6 kohm a step, dV about 83 mV at 27 C
* The ladder current returns through vg into the servo's output stage. A sink on vg would pull vg down once
* the top source runs out of headroom near the top of the law, more than the servo's pull-up can return.

* degeneration, four quarters
XD1 sp sn g0 ga gb gc vg vss vga_degen
XD2 sp sn g0 ga gb gc vg vss vga_degen
XD3 sp sn g0 ga gb gc vg vss vga_degen
XD4 sp sn g0 ga gb gc vg vss vga_degen

* loads
XRLP vdd outp vss rsil w=1u l=760u b=0
* 5.3 kohm, 0.40 V drop at 75 uA
XRLN vdd outn vss rsil w=1u l=760u b=0
* as XRLP

* auxiliary pair
XA1 outp vc ap vss sg13_lv_nmos w=12u l=1u ng=6 ad=2.28p as=2.88p pd=14.28u ps=17.36u
* six 2 um fingers in weak inversion keep Vgs low, so the tail keeps its Vds with vc 0.2 V under vcref
XA2 outn vcref an vss sg13_lv_nmos w=12u l=1u ng=6 ad=2.28p as=2.88p pd=14.28u ps=17.36u
* as XA1
XRA ap an vss rppd w=0.5u l=31u b=0
* 16 kohm, 13.5 uA of correction at about 0.17 V of vc - vcref

* auxiliary tail, 6 + 6 vbna units of 2 uA, equal in every stage and the replica
XTA1 ap vbna vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTA2 ap vbna vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTA3 ap vbna vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTA4 ap vbna vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTA5 ap vbna vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTA6 ap vbna vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTA7 an vbna vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTA8 an vbna vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTA9 an vbna vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTA10 an vbna vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTA11 an vbna vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTA12 an vbna vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* no wire loads: the drawn core's extraction carries the signal stages' wiring, and vga_ctrl adds the replica's

.ends vga_stage
