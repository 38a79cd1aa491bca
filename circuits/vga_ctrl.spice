* vga_ctrl: Taylor-series pseudo-exponential control current and conductance servo
.include vga_degen.spice

.subckt vga_ctrl vctrl vg vgr vcmo vbgen vdd vss

* current references, 1.25 uA units
XNB0 pr vbgen vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* quarter of the vbgen unit by width, 2.5 uA into the PMOS master; the narrow-width ratio moves about 20 % over the corners
XPR pr pr vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* PMOS master, two 1.25 uA units; L 2 um for ro and matching
XPN nr pr vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNR nr nr vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* NMOS master, one 1.25 uA unit; all NMOS sinks below are copies at W 1 um, L 2 um

* pivot reference, 0.2 V
XPZ vz pr vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRZ vz vss vss rsil w=0.5u l=5829u b=0
* 80 kohm at 2.5 uA

* V-I converter, I_VI = (vctrl - 0.2 V) / (R_IN + 10 kohm)
XRIN vctrl x vss rsil w=0.5u l=10200u b=0
* 140 kohm: with the 10 kohm driver, gb 6.66 uA/V
XPAT ta2 pr vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* A2 holds x at vz; 1.25 uA tail, L 2 um pair for a small pivot offset
XPAX da2 x ta2 vdd sg13_lv_pmos w=4u l=2u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* PMOS pair takes the 0.2 V common mode
XPAZ gvi vz ta2 vdd sg13_lv_pmos w=4u l=2u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNAD da2 da2 vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNAM gvi da2 vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNO x gvi vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* sinks I_VI up to 5.3 uA, Vdsat 0.13 V for copies on s3 near 0.2 V
XCVI gvi vdd vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* 0.7 pF MOS capacitor makes gvi the dominant pole of the V-I loop

* Taylor squarer, I0 1.25 uA; the one-sided output (4 I0 + I_in)^2 / 16 I0 carries no pedestal
* The origin, knee and top-knee sizes were set by a search over the chain's gain law at tt.
* I0 sources, one 1.25 uA unit each
XPQ1 g1 pr vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPQ2 g2 pr vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPQP s3 pr vdd vdd sg13_lv_pmos w=2.03u l=2u ng=1 m=2 ad=0.69p as=0.69p pd=4.74u ps=4.74u
XPQP2 s3 pr vdd vdd sg13_lv_pmos w=1.52u l=2u ng=1 m=1 ad=0.52p as=0.52p pd=3.72u ps=3.72u
* I_P 3.5 uA sets the Taylor origin, I_in = 0.84 I_VI - I_P
XQ1 g1 g1 vl vss sg13_lv_nmos w=1u l=4u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* loop devices W/L 1/4 sit in moderate inversion at I0, as near the square law as 1.08 V allows
XQ3 dsum g1 s3 vss sg13_lv_nmos w=1u l=4u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XQ2 g2 g2 s3 vss sg13_lv_nmos w=1u l=4u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XQ4 d4 g2 vl vss sg13_lv_nmos w=1u l=4u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* unit-size PMOS and NMOS mirrors return I4 to s3
XP4 d4 d4 vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP4C n4 d4 vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN4D n4 n4 vss vss sg13_lv_nmos w=1u l=2u ng=1 m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN4C s3 n4 vss vss sg13_lv_nmos w=1u l=2u ng=1 m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* copy of I4 into s3 closes I3 - I4 = I_in; a sink from vss, since a copy on vl would sit in triode
XNS3 s3 nr vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNV1 s3 gvi vss vss sg13_lv_nmos w=3.36u l=2u ng=1 m=1 ad=1.14p as=1.14p pd=7.4u ps=7.4u
* 0.84 of I_VI: the MOS squarer in moderate inversion is nearly linear, the knees give the curvature
XNL vl vl vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* lifts the loop about 0.27 V so that s3 stays above the sinks' Vdsat

* knee squarer, I0 0.58 uA on 2 I_VI, the same cell held off its range below the knee
* I0k sources, half units
XPK1 gk1 pr vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPK2 gk2 pr vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPKP s3k pr vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=7 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* I_PK 8.2 uA puts the knee near vctrl 0.55 V
XK1 gk1 gk1 vlk vss sg13_lv_nmos w=1u l=4u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XK3 dsum gk1 s3k vss sg13_lv_nmos w=1u l=4u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XK2 gk2 gk2 s3k vss sg13_lv_nmos w=1u l=4u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XK4 d4k gk2 vlk vss sg13_lv_nmos w=1u l=4u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP4K d4k d4k vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP4KC n4k d4k vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN4KD n4k n4k vss vss sg13_lv_nmos w=1u l=2u ng=1 m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN4KC s3k n4k vss vss sg13_lv_nmos w=1u l=2u ng=1 m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* I0k sink, half unit
XNSK s3k nr vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNV2 s3k gvi vss vss sg13_lv_nmos w=3.82u l=2u ng=1 m=2 ad=1.3p as=1.3p pd=8.32u ps=8.32u
* about two I_VI copies for a steep knee
XNLK vlk vlk vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* top knee: a weak-inversion device with its gate on vctrl and its source on a follower from vcmo
* Its current grows about e-fold per 40 mV from vctrl near vcmo + 0.1 V, which the chain needs in the last
* three steps, where Gs climbs against the pair's output resistance.
XMFK vdd vcmo sk vss sg13_lv_nmos w=96u l=0.3u ng=1 m=1 ad=32.6p as=32.6p pd=192.7u ps=192.7u
* wide, so that sk sits high and the knee device stays in weak inversion up to vctrl 1.0 V
XNSKF sk nr vss vss sg13_lv_nmos w=25.3u l=2u ng=1 m=1 ad=8.6p as=8.6p pd=51.3u ps=51.3u
* sink well above the largest knee current, so that the follower never starves
XKN dsum vctrl sk vss sg13_lv_nmos w=6.1u l=0.3u ng=1 m=1 ad=2.07p as=2.07p pd=12.8u ps=12.8u
* sets the top of the law, 39.4 dB at tt

* sum, a quarter of the replica current I_T
XPS dsum dsum vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=8 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* wide diode keeps dsum high enough for the squarer outputs at 1.08 V
XPC nt dsum vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=8 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNT nt nt vss vss sg13_lv_nmos w=4u l=4u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNB b nt vss vss sg13_lv_nmos w=4u l=4u ng=1 m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* I_T sink at x4; L 4 um holds the copy error from the Vds difference near 2 %
XPA a dsum vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=32 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* I_T source at x4 into the replica top; the buffer below takes only the mismatch

* replica source node: one finger of the stage pair device at its 6.25 uA, so Vgs and narrow-width Vth match
XPF fd fd vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=5 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* diode load puts the drain near vcmo as on the stage pair, against DIBL at L 0.3 um
XMF fd vcmo sf vss sg13_lv_nmos w=6u l=0.3u ng=1 m=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XNSF sf nr vss vss sg13_lv_nmos w=1u l=2u ng=1 m=5 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* reference string, V_REF = I_REF x 33.5 kohm (39 mV at tt) centred on the source node
XPCT ctop pr vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRH1 ctop sf vss rsil w=0.5u l=1215u b=0
XRH2 sf cbot vss rsil w=0.5u l=1215u b=0
* two halves of an RD quarter, so V_REF / RD is a current ratio
XNCB cbot nr vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* replica top buffer, holds a at ctop
* 2.5 uA tail, 20 um2 pair
XPBT tb pr vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPBC bx ctop tb vdd sg13_lv_pmos w=10u l=2u ng=1 m=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XPBA by a tb vdd sg13_lv_pmos w=10u l=2u ng=1 m=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XNBX bx bx vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNBY by by vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNBS a bx vss vss sg13_lv_nmos w=2u l=2u ng=1 m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNBY2 bp by vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPBP bp bp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPBO a bp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* output mirrors x2: +-2.5 uA covers the copy mismatch at half the input error
XCA a vss vss vss sg13_lv_nmos w=10u l=10u ng=1 m=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* 0.5 pF MOS capacitor sets the buffer's dominant pole at a

* replica quarter
XREP a b vgr vss vga_degen

* servo amplifier, symmetric OTA with its only high-impedance node on vg
* 2.5 uA tail
XPST ts pr vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPSC sx cbot ts vdd sg13_lv_pmos w=10u l=4u ng=1 m=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* 40 um2 a side, since its offset adds straight to V_REF
XPSB sy b ts vdd sg13_lv_pmos w=10u l=4u ng=1 m=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* L 4 um mirrors for output resistance on vg
XNSX sx sx vss vss sg13_lv_nmos w=4u l=4u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNSY sy sy vss vss sg13_lv_nmos w=4u l=4u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNSO vg sx vss vss sg13_lv_nmos w=4u l=4u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* pulls vg to the low rail at minimum gain
XNSY2 sp sy vss vss sg13_lv_nmos w=4u l=4u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPSP sp sp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPSO vg sp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* wire
CWG vg vss 10f
CWA a vss 3f
CWB b vss 3f

.ends vga_ctrl
