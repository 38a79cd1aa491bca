* vga_servo: gain servo amplifier, folded-cascode differential-difference stage and a Miller output stage
.subckt vga_servo inp1 inn1 inp2 inn2 out vbgen vdd vss

* pair tails
* eight vbgen units in series, 1.25 uA: a count ratio of the bench diode, which holds within 6 % over corners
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
* five units a side against four in the diode: 1.56 uA, leaving 0.31 uA in each cascode.
* Long, strongly inverted units (gm/ID near 8) keep their share of the offset near 0.1 mV.
XPD1 vbp vbp vdd vdd sg13_lv_pmos w=4u l=30u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPD2 vbp vbp vdd vdd sg13_lv_pmos w=4u l=30u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPD3 vbp vbp vdd vdd sg13_lv_pmos w=4u l=30u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPD4 vbp vbp vdd vdd sg13_lv_pmos w=4u l=30u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* eight vbgen units in series, 1.25 uA into the four-unit diode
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
* 16 vbgen units in series, 0.625 uA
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
XM6 out n1 vss vss sg13_lv_nmos w=19.2u l=10u ng=4 ad=3.26p as=4.9p pd=22.5u ps=30.0u
* pull-up, six units of the 0.625 uA diode: 3.75 uA in weak inversion, saturated at 0.12 V under vdd
XP7D vb7 vb7 vdd vdd sg13_lv_pmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
* 16 vbgen units in series, 0.625 uA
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
XP71 out vb7 vdd vdd sg13_lv_pmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XP72 out vb7 vdd vdd sg13_lv_pmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XP73 out vb7 vdd vdd sg13_lv_pmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XP74 out vb7 vdd vdd sg13_lv_pmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XP75 out vb7 vdd vdd sg13_lv_pmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XP76 out vb7 vdd vdd sg13_lv_pmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u

* compensation
* 6.3 pF sets about 100 kHz of unity-gain bandwidth at beta 1. The 85 kohm zero resistor adds lead near the
* crossings; above about 110 kohm the loop gain climbs back over 0 dB near 1 MHz with 2 pF of load.
XCC out cz cap_cmim w=65u l=65u
XRZ cz n1 vss rppd w=0.5u l=163u b=0

.ends vga_servo
