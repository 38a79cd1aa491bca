* vga_servo: gain servo amplifier, folded-cascode differential-difference stage and a Miller output stage,
* with a calibration mode in which the output stage decides calout
.subckt vga_servo inp1 inn1 inp2 inn2 out vbgen vbn cal calhi calrst calout vdd vss

* pair tails
* eight vbgen units in series, 0.56 uA at tt (0.41 and 0.72 uA at slow_cold and fast_hot), not the count
* ratio's 1.25 uA: these units are not of the W 16 um, L 8 um reference diode's geometry
XTA1 ta vbgen xta1 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTA2 xta1 vbgen xta2 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTA3 xta2 vbgen xta3 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTA4 xta3 vbgen xta4 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTA5 xta4 vbgen xta5 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTA6 xta5 vbgen xta6 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTA7 xta6 vbgen xta7 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTA8 xta7 vbgen vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTB1 tb vbgen xtb1 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTB2 xtb1 vbgen xtb2 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTB3 xtb2 vbgen xtb3 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTB4 xtb3 vbgen xtb4 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTB5 xtb4 vbgen xtb5 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTB6 xtb5 vbgen xtb6 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTB7 xtb6 vbgen xtb7 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTB8 xtb7 vbgen vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* input pairs
* 1000 um2 a device for 0.17 mV of offset sigma a pair. W/L 0.4 keeps gm near 10 uS, so that Cc stays at 6 pF.
* The inn drains go to the diode side and the inp drains to the output side, so out rises with inp1 and inp2.
XM1P fb inp1 ta vss sg13_lv_nmos w=20u l=50u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XM1N fa inn1 ta vss sg13_lv_nmos w=20u l=50u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XM2P fb inp2 tb vss sg13_lv_nmos w=20u l=50u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XM2N fa inn2 tb vss sg13_lv_nmos w=20u l=50u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u

* fold sources
* five units a side against four in the diode: 0.70 uA at tt, leaving 0.14 uA in each cascode.
* Long, strongly inverted units (gm/ID near 8) keep their share of the offset near 0.1 mV.
XPD1 vbp vbp vdd vdd sg13_lv_pmos w=4u l=30u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPD2 vbp vbp vdd vdd sg13_lv_pmos w=4u l=30u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPD3 vbp vbp vdd vdd sg13_lv_pmos w=4u l=30u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPD4 vbp vbp vdd vdd sg13_lv_pmos w=4u l=30u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* eight vbgen units in series, 0.56 uA at tt into the four-unit diode
XTP1 vbp vbgen xtp1 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTP2 xtp1 vbgen xtp2 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTP3 xtp2 vbgen xtp3 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTP4 xtp3 vbgen xtp4 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTP5 xtp4 vbgen xtp5 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTP6 xtp5 vbgen xtp6 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTP7 xtp6 vbgen xtp7 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTP8 xtp7 vbgen vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPA1 fa vbp vdd vdd sg13_lv_pmos w=4u l=30u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPA2 fa vbp vdd vdd sg13_lv_pmos w=4u l=30u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPA3 fa vbp vdd vdd sg13_lv_pmos w=4u l=30u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPA4 fa vbp vdd vdd sg13_lv_pmos w=4u l=30u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPA5 fa vbp vdd vdd sg13_lv_pmos w=4u l=30u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPB1 fb vbp vdd vdd sg13_lv_pmos w=4u l=30u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPB2 fb vbp vdd vdd sg13_lv_pmos w=4u l=30u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPB3 fb vbp vdd vdd sg13_lv_pmos w=4u l=30u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPB4 fb vbp vdd vdd sg13_lv_pmos w=4u l=30u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPB5 fb vbp vdd vdd sg13_lv_pmos w=4u l=30u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* cascodes and output mirror
* The low fold current sets a first-stage gain near 50 dB through the mirror's output conductance.
XCA da vcp fa vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XCB n1 vcp fb vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* 1600 um2 a side: small offset share, and the mirror doublet sits near 10 kHz, under every loop crossing
XNA da da vss vss sg13_lv_nmos w=8u l=200u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XNB n1 da vss vss sg13_lv_nmos w=8u l=200u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* cascode gate
* The fold nodes sit one weakly inverted PMOS Vsg under vdd, which leaves the pairs 0.12 V at slow_cold.
XVA vx vx vdd vdd sg13_lv_pmos w=16u l=4u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XVB vcp vcp vx vdd sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
* 16 vbgen units in series, 0.27 uA at tt
XTV1 vcp vbgen xtv1 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTV2 xtv1 vbgen xtv2 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTV3 xtv2 vbgen xtv3 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTV4 xtv3 vbgen xtv4 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTV5 xtv4 vbgen xtv5 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTV6 xtv5 vbgen xtv6 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTV7 xtv6 vbgen xtv7 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTV8 xtv7 vbgen xtv8 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTV9 xtv8 vbgen xtv9 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTV10 xtv9 vbgen xtv10 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTV11 xtv10 vbgen xtv11 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTV12 xtv11 vbgen xtv12 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTV13 xtv12 vbgen xtv13 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTV14 xtv13 vbgen xtv14 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTV15 xtv14 vbgen xtv15 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTV16 xtv15 vbgen vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* output stage
* It also sinks the four stages' gate-ladder currents (about 12 uA at tt), so it has fifty times the mirror's
* W/L: n1 rests near the mirror diode voltage with the ladders on.
XM6 drive n1 vss vss sg13_lv_nmos w=19.2u l=10u ng=4 ad=3.26p as=4.9p pd=22.5u ps=30.0u
* pull-up, six units of the diode (0.28 uA at tt): 1.7 uA in weak inversion, saturated at 0.12 V under vdd
XP7D vb7 vb7 vdd vdd sg13_lv_pmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
* 16 vbgen units in series, 0.27 uA at tt
XT71 vb7 vbgen xt71 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XT72 xt71 vbgen xt72 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XT73 xt72 vbgen xt73 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XT74 xt73 vbgen xt74 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XT75 xt74 vbgen xt75 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XT76 xt75 vbgen xt76 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XT77 xt76 vbgen xt77 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XT78 xt77 vbgen xt78 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XT79 xt78 vbgen xt79 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XT710 xt79 vbgen xt710 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XT711 xt710 vbgen xt711 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XT712 xt711 vbgen xt712 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XT713 xt712 vbgen xt713 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XT714 xt713 vbgen xt714 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XT715 xt714 vbgen xt715 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XT716 xt715 vbgen vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XP71 drive vb7 vdd vdd sg13_lv_pmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XP72 drive vb7 vdd vdd sg13_lv_pmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XP73 drive vb7 vdd vdd sg13_lv_pmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XP74 drive vb7 vdd vdd sg13_lv_pmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XP75 drive vb7 vdd vdd sg13_lv_pmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XP76 drive vb7 vdd vdd sg13_lv_pmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u

* output switch, open in calibration
* Both halves are near threshold at mid-rail and slow_cold: 0.7 kohm there, 17 mV at 26 uA, and a few
* hundred ohm elsewhere. The drop sits inside the loop, and 0.7 kohm with 8 pF of vg load is a pole near 30 MHz.
XON drive caln out vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=10.2p as=11.9p pd=64.08u ps=74.76u
XOP drive cal out vdd sg13_lv_pmos w=120u l=0.13u ng=24 ad=20.4p as=22.1p pd=128.16u ps=138.84u

* compensation
* 6.3 pF sets about 100 kHz of unity-gain bandwidth at beta 1. The 85 kohm zero resistor adds lead near the
* crossings; above about 110 kohm the loop gain climbs back over 0 dB near 1 MHz with 2 pF of load.
XCC drive cz cap_cmim w=65u l=65u
XRZ cz zero vss rppd w=0.5u l=163u b=0
* series switch, open in calibration, 8 kohm at slow_cold against the 85 kohm
* Its gate current flows into n1: at W 4 um it moved the offset by 32 uV at fast_hot, at W 1 um by 8 uV.
XZS zero caln n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* In calibration the open end of the zero resistor follows drive, so the capacitor holds no charge and the
* floating node never leaves the rails as drive swings. L 1 um: in operation their leakage reaches n1.
XZN zero cal drive vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XZP zero caln drive vdd sg13_lv_pmos w=0.6u l=1u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* hold switches on out in calibration
XHP out holdn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XHN out hold vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* about 0.2 kohm, 5 mV at the ladders' 26 uA

* dummy ladder sources, four ladders of vga_stage on drive in calibration
XDN1 dummy vbn dm1 vss sg13_lv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XDN2 dm1 vbn dm2 vss sg13_lv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XDN3 dm2 vbn dm3 vss sg13_lv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XDN4 dm3 vbn dm4 vss sg13_lv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XDS dm4 cal vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* foot of both stacks, under 1 mV at their 3 uA
XDD dummy dummy vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDU dummy cal vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* holds the copies off with the stack open
XDP1 drive dummy vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDP2 drive dummy vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDP3 drive dummy vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDP4 drive dummy vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDP5 drive dummy vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDP6 drive dummy vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDP7 drive dummy vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDP8 drive dummy vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* reset, XM6 as a diode
XRS drive reset n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* Half-size dummy that takes back the channel charge XRS leaves on n1 as it opens. It is on only while a
* decision runs: a gate over a channel on n1 leaks into it (26 uV of threshold at fast_hot at 8 times the area).
XRD n1 decide n1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* compare stage, a quarter of XM6 against two dummy copies
* XM8 has its own load bias: copies on the dummy or vb7 gates let compare kick drive's load through their
* drain-gate capacitance, and drive follows its load's gate more steeply than n1 (the two latched).
* L 13 um rather than the 11.5 um of XM6's density leaves compare high at the reset level, so calout rests low
* through a reset. The trip point sits 4 to 19 mV of drive above the reset level over the corners.
XM8 compare drive csrc vss sg13_lv_nmos w=4.8u l=13u ng=1 ad=1.63p as=1.63p pd=10.28u ps=10.28u
XM8S csrc cal vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDP9 compare loadbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDP10 compare loadbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCU compare cal vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* holds compare high with cal low
XEN1 loadbias vbn lb1 vss sg13_lv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XEN2 lb1 vbn lb2 vss sg13_lv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XEN3 lb2 vbn lb3 vss sg13_lv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XEN4 lb3 vbn dm4 vss sg13_lv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XED loadbias loadbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XEU loadbias cal vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* control logic
XI1N caln cal vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XI1P caln cal vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* holdn = not (cal and calhi)
XI2N holdn cal hx vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XI2M hx calhi vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XI2P holdn cal vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XI2Q holdn calhi vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* hold = cal and not calhi
XI3N hold caln vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XI3M hold calhi vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XI3P hy caln vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XI3Q hold calhi hy vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
* reset = cal and calrst
XI4N resetn cal rx vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XI4M rx calrst vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XI4P resetn cal vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XI4Q resetn calrst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XI5N reset resetn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XI5P reset resetn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* decide = cal and not calrst
XI6N decide caln vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XI6M decide calrst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XI6P dx caln vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XI6Q decide calrst dx vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* calout buffer, high when the servo would raise out
XB1N decision compare vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XB1P decision compare vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XB2N caloutn cal bx vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XB2M bx decision vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XB2P caloutn cal vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XB2Q caloutn decision vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XB3N calout caloutn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB3P calout caloutn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

.ends vga_servo
