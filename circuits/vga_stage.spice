* vga_stage: degenerated NMOS pair with auxiliary offset pair
.include vga_degen.spice

.subckt vga_stage inp inn outp outn vg vc vcref vbn vbna vdd vss

* input pair
XM1 outn inp sp vss sg13_lv_nmos w=96u l=0.3u ng=16 ad=18.24p as=20.04p pd=102.08u ps=114.68u
* widest pair whose Vgs (0.243 V at ff, 85 C, 1.08 V) leaves 0.10 V of Vds at the law's bottom peak; gm/ID 20.1 and ro 6.5 kohm at fast_hot
XM2 outp inn sn vss sg13_lv_nmos w=96u l=0.3u ng=16 ad=18.24p as=20.04p pd=102.08u ps=114.68u
* as XM1

* split tails, 6 vbn units a side
XTP1 sp vbn vss vss sg13_lv_nmos w=16u l=4u ng=2 ad=2.72p as=4.8p pd=16.68u ps=33.36u
* 64 um2 a unit for 0.6 % current sigma at gm/ID 12; same Vdsat (0.16 V at tt) as a W 4 um, L 1 um unit
XTP2 sp vbn vss vss sg13_lv_nmos w=16u l=4u ng=2 ad=2.72p as=4.8p pd=16.68u ps=33.36u
XTP3 sp vbn vss vss sg13_lv_nmos w=16u l=4u ng=2 ad=2.72p as=4.8p pd=16.68u ps=33.36u
XTP4 sp vbn vss vss sg13_lv_nmos w=16u l=4u ng=2 ad=2.72p as=4.8p pd=16.68u ps=33.36u
XTP5 sp vbn vss vss sg13_lv_nmos w=16u l=4u ng=2 ad=2.72p as=4.8p pd=16.68u ps=33.36u
XTP6 sp vbn vss vss sg13_lv_nmos w=16u l=4u ng=2 ad=2.72p as=4.8p pd=16.68u ps=33.36u
XTN1 sn vbn vss vss sg13_lv_nmos w=16u l=4u ng=2 ad=2.72p as=4.8p pd=16.68u ps=33.36u
XTN2 sn vbn vss vss sg13_lv_nmos w=16u l=4u ng=2 ad=2.72p as=4.8p pd=16.68u ps=33.36u
XTN3 sn vbn vss vss sg13_lv_nmos w=16u l=4u ng=2 ad=2.72p as=4.8p pd=16.68u ps=33.36u
XTN4 sn vbn vss vss sg13_lv_nmos w=16u l=4u ng=2 ad=2.72p as=4.8p pd=16.68u ps=33.36u
XTN5 sn vbn vss vss sg13_lv_nmos w=16u l=4u ng=2 ad=2.72p as=4.8p pd=16.68u ps=33.36u
XTN6 sn vbn vss vss sg13_lv_nmos w=16u l=4u ng=2 ad=2.72p as=4.8p pd=16.68u ps=33.36u

* gate ladder, vg + 4 dV at the top
* The current is a vbn copy (T over rsil), so dV = I R in rsil tracks n UT at every corner.
XLN1 lpb vbn ln1 vss sg13_lv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XLN2 ln1 vbn ln2 vss sg13_lv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XLN3 ln2 vbn ln3 vss sg13_lv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XLN4 ln3 vbn vss vss sg13_lv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* four tail-unit fingers in series, an eighth of a unit (1.56 uA at tt)
* A W 1 um, L 2 um sink on the old W 4 um, L 1 um diode carried 1.86 uA: another length has another threshold.
XLPD lpb lpb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XLP1 g0 lpb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XLP2 g0 lpb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* two diode copies source 3.1 uA into the top
XRL1 g0 ga vss rsil w=0.5u l=3120u b=0
XRL2 ga gb vss rsil w=0.5u l=3120u b=0
XRL3 gb gc vss rsil w=0.5u l=3120u b=0
XRL4 gc vg vss rsil w=0.5u l=3120u b=0
* 43.7 kohm a step, dV about 94 mV at slow_cold, 120 mV at tt and 145 mV at fast_hot
* A wider step turns segment a on later against segment 0. Steps of 69 mV at slow_cold left HD3 at 4 dB of
* chain gain at -38.0 dBc there, 94 mV gives -42.3 dBc; the floor at fast_hot rises from -4.0 to -3.3 dB.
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
XTA1 ap vbna vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.4p pd=8.68u ps=17.36u
* 32 um2 a unit, the vbna diode's unit
XTA2 ap vbna vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.4p pd=8.68u ps=17.36u
XTA3 ap vbna vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.4p pd=8.68u ps=17.36u
XTA4 ap vbna vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.4p pd=8.68u ps=17.36u
XTA5 ap vbna vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.4p pd=8.68u ps=17.36u
XTA6 ap vbna vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.4p pd=8.68u ps=17.36u
XTA7 an vbna vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.4p pd=8.68u ps=17.36u
XTA8 an vbna vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.4p pd=8.68u ps=17.36u
XTA9 an vbna vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.4p pd=8.68u ps=17.36u
XTA10 an vbna vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.4p pd=8.68u ps=17.36u
XTA11 an vbna vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.4p pd=8.68u ps=17.36u
XTA12 an vbna vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.4p pd=8.68u ps=17.36u

* no wire loads: the drawn core's extraction carries the signal stages' wiring, and vga_ctrl adds the replica's

.ends vga_stage
