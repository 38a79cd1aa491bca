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
XA1 outp vc ap vss sg13_lv_nmos w=2u l=1.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* twice the first cut's W at twice its current, so the source stays where it was
XA2 outn vcref an vss sg13_lv_nmos w=2u l=1.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* as XA1
XRA ap an vss rppd w=0.5u l=132u b=0
* 68 kohm keeps gm_aux RL near 0.1 at the doubled tail

* auxiliary tail, 4 + 4 vbna units, 24 uA for 11 uA of correction inside the linear range
XTA1 ap vbna vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTA2 ap vbna vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTA3 ap vbna vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTA4 ap vbna vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTA5 an vbna vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTA6 an vbna vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTA7 an vbna vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTA8 an vbna vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* wire
CWP outp vss 5f
CWN outn vss 5f
CWSP sp vss 3f
CWSN sn vss 3f

.ends vga_stage
