* vga_law: Taylor currents N and D for the gain servo

.subckt vga_law vctrl np nn dp dn vbgen vio vii vdd vss

* master, a copy of the W 16u L 8u reference diode at its own drain voltage
XMU md vbgen vss vss sg13_lv_nmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMC1 pm cg md vss sg13_lv_nmos w=26u l=2u ng=1 ad=8.84p as=8.84p pd=52.7u ps=52.7u
XMC2 pm cg md vss sg13_lv_nmos w=26u l=2u ng=1 ad=8.84p as=8.84p pd=52.7u ps=52.7u
XMC3 pm cg md vss sg13_lv_nmos w=26u l=2u ng=1 ad=8.84p as=8.84p pd=52.7u ps=52.7u
XMC4 pm cg md vss sg13_lv_nmos w=26u l=2u ng=1 ad=8.84p as=8.84p pd=52.7u ps=52.7u
XMC5 pm cg md vss sg13_lv_nmos w=26u l=2u ng=1 ad=8.84p as=8.84p pd=52.7u ps=52.7u
* five cascode units in weak inversion for 0.1 V of Vds at ss, -20 C, 1.08 V

* divider, forty PMOS units share the bench current, so one unit copies Is = I_u / 8
XPM1 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPM2 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPM3 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPM4 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPM5 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPM6 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPM7 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPM8 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPM9 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPM10 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPM11 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPM12 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPM13 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPM14 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPM15 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPM16 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPM17 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPM18 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPM19 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPM20 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPM21 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPM22 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPM23 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPM24 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPM25 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPM26 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPM27 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPM28 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPM29 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPM30 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPM31 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPM32 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPM33 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPM34 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPM35 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPM36 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPM37 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPM38 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPM39 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPM40 pm pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
* W 8u L 16u for 0.25 % current matching a unit and low output conductance

* cascode gate, vbgen plus one cascode Vgs, at a fifth of the master density per unit
XPS1 cg pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPS2 cg pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPS3 cg pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPS4 cg pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPS5 cg pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPS6 cg pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPS7 cg pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPS8 cg pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XCD cg cg sb vss sg13_lv_nmos w=26u l=2u ng=1 ad=8.84p as=8.84p pd=52.7u ps=52.7u
XSB1 sb sb sb1 vss sg13_lv_nmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XSB2 sb1 sb sb2 vss sg13_lv_nmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XSB3 sb2 sb sb3 vss sg13_lv_nmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XSB4 sb3 sb sb4 vss sg13_lv_nmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XSB5 sb4 sb vss vss sg13_lv_nmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
* five master devices in series at I_u, the master's density and width, so md sits near vbgen

* start-up, the self-biased cascode also rests with no current
XSP su pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XSL su vbgen vss vss sg13_lv_nmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* W/L a fortieth of the unit, half a divider unit, so su rises once the master runs
XSU cg su vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* centre reference, vz = I_u R_C
XPC1 vz pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPC2 vz pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPC3 vz pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPC4 vz pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPC5 vz pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPC6 vz pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPC7 vz pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XPC8 vz pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XRC vz vss vss rsil w=0.5u l=22284u b=0
* 300 kohm at 2 uA gives 0.60 V; rsil like the input resistor, so V_X / centre holds

* V-I converter: X held at vz, I_P = I_u - (vctrl - vz) / (R_IN + 10 kohm) = I_u (1 - x)
XRIN vctrl x vss rsil w=0.5u l=35953u b=0
* 484 kohm plus the 10 kohm driver makes V_X = 0.988 V at 2 uA
XKC x cg kx vss sg13_lv_nmos w=26u l=2u ng=1 ad=8.84p as=8.84p pd=52.7u ps=52.7u
XK1 kx sb k1 vss sg13_lv_nmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XK2 k1 sb k2 vss sg13_lv_nmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XK3 k2 sb k3 vss sg13_lv_nmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XK4 k3 sb k4 vss sg13_lv_nmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XK5 k4 sb vss vss sg13_lv_nmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
* I_u sink, a cascoded copy of the sb stack under the cascode gate, so kx sits at sb
XPX1 x vii vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XPX2 x vii vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XPX3 x vii vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XPX4 x vii vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XPX5 x vii vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XPX6 x vii vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XPX7 x vii vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XPX8 x vii vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* eight divider-sized units, so the copy on vii below is Is (1 - x) to 0.3 % sigma

* amplifier holding x at vz, NMOS pair for the 0.6 V inputs
XAX ad x at vss sg13_lv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XAZ vio vz at vss sg13_lv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
* 32 um2 a side for a small centre offset
XAD ad ad vdd vdd sg13_lv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XAM vio ad vdd vdd sg13_lv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XAT at num vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* tail Is, low gm so that the Miller capacitor sets the crossover below the x pole
XCM vii cz cap_cmim w=52u l=52u
* 4 pF Miller capacitor splits the poles of vii and x, twice the former value for the larger pass units' gate load
XRZ cz x vss rppd w=1u l=192u b=0
* 50 kohm, about 1 / gm of the pass devices, moves the right-half-plane zero out

* Is, Is (1 - x) and Is (1 + x) = 2 Is - Is (1 - x) as NMOS references
XPU nu pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XNUC nu nu num vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNUB num num vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPB nb vii vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XNBC nb nb nbm vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNBB nbm nbm vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPA1 na pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XPA2 na pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XNBXC na nb nbx vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNBXB nbx nbm vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNAC na na nam vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNAB nam nam vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* na cascodes W 1u L 2u put na about 60 mV higher, so the nb copy into na keeps its cascode
* saturated at vctrl 0.2 V, where na is small and nb large. Narrower starves XPA at ss, -20 C, 1.08 V.
* NMOS units W 2u L 40u run at 5 uA per W/L, strong inversion, 0.45 % sigma a unit
* A unit error on the na side moves N by a constant, so the copy into na keeps its cascode.

* second na and nb pair for the nn and dn sinks
XPB2 nb2 vii vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XNB2C nb2 nb2 nb2m vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNB2B nb2m nb2m vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPA3 na2 pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XPA4 na2 pm vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XNB2XC na2 nb2 nb2x vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNB2XB nb2x nb2m vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNA2C na2 na2 na2m vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNA2B na2m na2m vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* Gate current at ff, 85 C grows with the units on a diode, 2.4 nA from nbm with twelve units.
* The sinks' twelve units sit on their own diodes, so na and nb keep six each.

* squarer gate bias, shared by both cells
XRV vdd vbs vss rppd w=0.5u l=1538u b=0
* 800 kohm of rppd drops 0.2 V at Is, the tails' drain-source room, within 10 % over the corners
XMV vb vb vbs vdd sg13_lv_pmos w=48u l=4u ng=1 ad=16.3p as=16.3p pd=96.7u ps=96.7u
XNVC vb nu nv1 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNVB nv1 num vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* translinear squarer P: I4 = I1 I2 / I3 with source-coupled PMOS pairs in weak inversion
XTPA cp_sa cp_d3 vdd vdd sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLP1 cp_g cp_g cp_sa vdd sg13_lv_pmos w=48u l=4u ng=1 ad=16.3p as=16.3p pd=96.7u ps=96.7u
XLP3 cp_d3 vb cp_sa vdd sg13_lv_pmos w=48u l=4u ng=1 ad=16.3p as=16.3p pd=96.7u ps=96.7u
XKP1 cp_g nam vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XKP3C cp_d3 nu cp_k3 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XKP3 cp_k3 num vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XTPB cp_sb cp_d2 vdd vdd sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLP2 cp_d2 vb cp_sb vdd sg13_lv_pmos w=48u l=4u ng=1 ad=16.3p as=16.3p pd=96.7u ps=96.7u
XLP4 pr cp_g cp_sb vdd sg13_lv_pmos w=48u l=4u ng=1 ad=16.3p as=16.3p pd=96.7u ps=96.7u
XKP2C cp_d2 na cp_k2 vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XKP2 cp_k2 nam vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* W/L 12 keeps the loop under an inversion coefficient of about 0.1 at 2 Is
* Tails W 1u L 4u take 0.6 V of Vsg, so the loop devices keep 0.3 V of Vsd above the 0.2 V drop.
* I2 and I3 sinks cascoded like their diodes, so each copy sees the diode's drain voltage.
* The I1 sink on the loop diode has no cascode. Its drain sits at 0.33 V at ss, -20 C, 1.08 V, under a
* cascode's room, and the R cell's I1 sink sits at the same voltage, so the drain error cancels in (P + Q) / 2 - R.
XPR1C pr pr prm vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPR2C pr pr prm vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPR1 prm prm vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPR2 prm prm vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPRNC ns pr prn vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPRN prn prm vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPRDC ds pr prd vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPRD prd prm vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* P / 2 into each sum through cascoded copies at the diode's drain voltage

* translinear squarer Q: I4 = I1 I2 / I3 with source-coupled PMOS pairs in weak inversion
XTQA cq_sa cq_d3 vdd vdd sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLQ1 cq_g cq_g cq_sa vdd sg13_lv_pmos w=48u l=4u ng=1 ad=16.3p as=16.3p pd=96.7u ps=96.7u
XLQ3 cq_d3 vb cq_sa vdd sg13_lv_pmos w=48u l=4u ng=1 ad=16.3p as=16.3p pd=96.7u ps=96.7u
XKQ1 cq_g nbm vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XKQ3C cq_d3 nu cq_k3 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XKQ3 cq_k3 num vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XTQB cq_sb cq_d2 vdd vdd sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLQ2 cq_d2 vb cq_sb vdd sg13_lv_pmos w=48u l=4u ng=1 ad=16.3p as=16.3p pd=96.7u ps=96.7u
XLQ4 qr cq_g cq_sb vdd sg13_lv_pmos w=48u l=4u ng=1 ad=16.3p as=16.3p pd=96.7u ps=96.7u
XKQ2C cq_d2 nb cq_k2 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XKQ2 cq_k2 nbm vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XQR1C qr qr qrm vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XQR2C qr qr qrm vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XQR1 qrm qrm vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XQR2 qrm qrm vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XQRNC ns qr qrn vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XQRN qrn qrm vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XQRDC ds qr qrd vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XQRD qrd qrm vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* Q / 2 into each sum through cascoded copies at the diode's drain voltage

* reference squarer R = Is Is / Is, a copy of the P and Q cells at x = 0
* Subtracting R instead of a fixed Is leaves the squarers' common gain error on the x^2 term only.
XTRA cr_sa cr_d3 vdd vdd sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLR1 cr_g cr_g cr_sa vdd sg13_lv_pmos w=48u l=4u ng=1 ad=16.3p as=16.3p pd=96.7u ps=96.7u
XLR3 cr_d3 vb cr_sa vdd sg13_lv_pmos w=48u l=4u ng=1 ad=16.3p as=16.3p pd=96.7u ps=96.7u
XKR1 cr_g num vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XKR3C cr_d3 nu cr_k3 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XKR3 cr_k3 num vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XTRB cr_sb cr_d2 vdd vdd sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLR2 cr_d2 vb cr_sb vdd sg13_lv_pmos w=48u l=4u ng=1 ad=16.3p as=16.3p pd=96.7u ps=96.7u
XLR4 rr cr_g cr_sb vdd sg13_lv_pmos w=48u l=4u ng=1 ad=16.3p as=16.3p pd=96.7u ps=96.7u
XKR2C cr_d2 nu cr_k2 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XKR2 cr_k2 num vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRR1C rr rr rrm vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRR2C rr rr rrm vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRR1 rrm rrm vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRR2 rrm rrm vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* two-unit diode like pr and qr, so the output device sees their drain voltage
XRP1C rp rr rp1 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRP1 rp1 rrm vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRP2C rp rr rp2 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRP2 rp2 rrm vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRPD rp rp vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* R turned into a PMOS divider-sized diode, each unit on rp sources one R

* N = 3 (2 Is (1 + x) + (P + Q) / 2 - R), summed at a PMOS diode
XONL1C ns na ns1 vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XONL1 ns1 nam vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XONL2C ns na ns2 vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XONL2 ns2 nam vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XONS ns rp vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* linear term straight from the converter's copies, the square term as (P + Q) / 2 less R at this scale
XOND ns ns vdd vdd sg13_lv_pmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XONP1 np ns vdd vdd sg13_lv_pmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XONP2 np ns vdd vdd sg13_lv_pmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XONP3 np ns vdd vdd sg13_lv_pmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
* W 16u L 8u keeps the sum 0.55 V up at ss, -20 C, 1.08 V for the sinks below it

* nn sink, the same sum built again from the precision copies
XONNL1C nn na2 nnl1 vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XONNL1 nnl1 na2m vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XONNL2C nn na2 nnl2 vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XONNL2 nnl2 na2m vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XONNL3C nn na2 nnl3 vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XONNL3 nnl3 na2m vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XONNL4C nn na2 nnl4 vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XONNL4 nnl4 na2m vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XONNL5C nn na2 nnl5 vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XONNL5 nnl5 na2m vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XONNL6C nn na2 nnl6 vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XONNL6 nnl6 na2m vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XONNP1C nn pr nnp1 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XONNP1 nnp1 prm vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XONNP2C nn pr nnp2 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XONNP2 nnp2 prm vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XONNP3C nn pr nnp3 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XONNP3 nnp3 prm vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XONNQ1C nn qr nnq1 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XONNQ1 nnq1 qrm vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XONNQ2C nn qr nnq2 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XONNQ2 nnq2 qrm vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XONNQ3C nn qr nnq3 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XONNQ3 nnq3 qrm vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XONNR1 nn rp vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XONNR2 nn rp vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XONNR3 nn rp vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* Cascoded strong-inversion units like the sum's, no PMOS-to-NMOS copy between source and sink.

* D = 3 (2 Is (1 - x) + (P + Q) / 2 - R), summed at a PMOS diode
XODL1C ds nb ds1 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XODL1 ds1 nbm vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XODL2C ds nb ds2 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XODL2 ds2 nbm vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XODS ds rp vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* linear term straight from the converter's copies, the square term as (P + Q) / 2 less R at this scale
XODD ds ds vdd vdd sg13_lv_pmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XODP1 dp ds vdd vdd sg13_lv_pmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XODP2 dp ds vdd vdd sg13_lv_pmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XODP3 dp ds vdd vdd sg13_lv_pmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
* W 16u L 8u keeps the sum 0.55 V up at ss, -20 C, 1.08 V for the sinks below it

* dn sink, the same sum built again from the precision copies
XODNL1C dn nb2 dnl1 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XODNL1 dnl1 nb2m vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XODNL2C dn nb2 dnl2 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XODNL2 dnl2 nb2m vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XODNL3C dn nb2 dnl3 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XODNL3 dnl3 nb2m vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XODNL4C dn nb2 dnl4 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XODNL4 dnl4 nb2m vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XODNL5C dn nb2 dnl5 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XODNL5 dnl5 nb2m vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XODNL6C dn nb2 dnl6 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XODNL6 dnl6 nb2m vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XODNP1C dn pr dnp1 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XODNP1 dnp1 prm vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XODNP2C dn pr dnp2 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XODNP2 dnp2 prm vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XODNP3C dn pr dnp3 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XODNP3 dnp3 prm vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XODNQ1C dn qr dnq1 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XODNQ1 dnq1 qrm vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XODNQ2C dn qr dnq2 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XODNQ2 dnq2 qrm vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XODNQ3C dn qr dnq3 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XODNQ3 dnq3 qrm vss vss sg13_lv_nmos w=2u l=40u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XODNR1 dn rp vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XODNR2 dn rp vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XODNR3 dn rp vdd vdd sg13_lv_pmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* Cascoded strong-inversion units like the sum's, no PMOS-to-NMOS copy between source and sink.

.ends vga_law
