* vga_bias: reference distribution, T/R tail current and common-mode references

.subckt vga_bias ibias vbn vbna vbgen vbota vcref vcmo vcmi trs_out trs_in cmb_out cmb_in vdd vss

* reference diode
XMREF ibias vbgen vss vss sg13_lv_nmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
* 128 um2, so its mismatch against the law's copy stays near 0.6%; W/L 2 as the W 4 um, L 2 um units that copy it
XRG ibias vbgen vss rsil w=1u l=1u b=0
* gate strap, no DC current

* PMOS reference, 2.5 uA
XNP pref vbgen vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPR pref pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* L 2 um for output resistance across the copies
XPA va pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPB gb pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPT ts pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPI vbn pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* returns twice the 1.25 uA that XPB puts into the resistor

* dVgs pair at 1:8 current density, 1.25 uA each
XMA va va vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* gm/ID 24 at 1.25 uA, 27 C: weak inversion
XMB gb gb nr vss sg13_lv_nmos w=32u l=1u ng=8 ad=4.64p as=5.8p pd=4.64u ps=5.8u
XRT nr vss vss rsil w=1u l=1465u b=0
* dVgs 64 mV over 10.3 kohm gives 6.25 uA at 27 C

* T/R servo: holds the XMB gate at the XMA gate, so nr sits at dVgs
XS1 sd va ts vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XS2 trs_out gb ts vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XS3 sd sd vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XS4 trs_out sd vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCS trs_out vss cap_cmim w=20u l=20u
* dominant pole of the servo
XMX px trs_in nr vss sg13_lv_nmos w=16u l=1u ng=4 ad=2.32p as=2.9p pd=2.32u ps=2.9u
* follower into nr; weak inversion keeps its gate under the servo output ceiling (va + Vsg) at ff, 85 C
XPD px px vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPX vbn px vdd vdd sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* twice the current that XMX adds to the resistor

* vbn diode, 12.5 uA
XNB vbn vbn vss vss sg13_lv_nmos w=16u l=4u ng=2 ad=2.72p as=4.8p pd=16.68u ps=33.36u
* the stages' tail unit; a copy at another length carries another current

* vbna, 2 uA a unit from an exact copy of the reference unit
XNV pv vbgen vss vss sg13_lv_nmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
* the reference device itself, 10 uA at every corner
XPV pv pv vdd vdd sg13_lv_pmos w=20u l=4u ng=5 ad=3.4p as=4.08p pd=22.72u ps=27.36u
* five 4 um fingers against one, L 4 um for output resistance
XPW vbna pv vdd vdd sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNA vbna vbna vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.4p pd=8.68u ps=17.36u
* the stages' auxiliary tail unit

* vbota, two stacked divisions
XO1 pd vbgen o1 vss sg13_lv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XO2 o1 vbgen vss vss sg13_lv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* about 0.3 uA
XOP pd pd vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XOQ1 q1 pd vdd vdd sg13_lv_pmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XOQ2 q2 pd q1 vdd sg13_lv_pmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XOQ3 vbota pd q2 vdd sg13_lv_pmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* weak-inversion stack, 1/96 of the diode
XNO1 vbota vbota vss vss sg13_lv_nmos w=0.2u l=30u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
XNO2 vbota vbota vss vss sg13_lv_nmos w=0.2u l=30u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
XNO3 vbota vbota vss vss sg13_lv_nmos w=0.2u l=30u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
* three units share the stack current, 0.8 to 1.2 nA a unit. With W 1 um, L 8 um units vbota sat at 17 mV at
* fast_hot, in the linear region, and the OTA's tail unit carried 3.3 times a unit. At W/L 1/150 vbota is 0.22,
* 0.14 and 0.05 V at slow_cold, tt and fast_hot, and a tail unit carries 1.05, 1.08 and 1.47 times a unit.

* replica load at 1/6 of a stage side
XRR1 vdd r1 vss rsil w=1u l=760u b=0
XRR2 r1 r2 vss rsil w=1u l=760u b=0
XRR3 r2 r3 vss rsil w=1u l=760u b=0
XRR4 r3 r4 vss rsil w=1u l=760u b=0
XRR5 r4 r5 vss rsil w=1u l=760u b=0
XRR6 r5 vcmi vss rsil w=1u l=760u b=0
XRP vcmi vcmi rs vss sg13_lv_nmos w=16u l=0.3u ng=3 ad=3.04p as=3.71p pd=17.35u ps=23.95u
* 16 um at one tail unit, the stage pair's 96 um at six, so the tail sees the stage source voltage
XRU rs vbn vss vss sg13_lv_nmos w=16u l=4u ng=2 ad=2.72p as=4.8p pd=16.68u ps=33.36u
* auxiliary share of a side at 1/6, one unit of the six
XRAX vcmi vcref ra vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* one finger of the stage's auxiliary device at its current, so the unit sees the stage's tail Vds
XRAT ra vbna vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.4p pd=8.68u ps=17.36u

* vcmo buffer, two stages
XB1 bo vcmi bt vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* pair and mirror at four times the first cut's area, about 1 mV of buffer offset sigma together
XB2 bm cmb_in bt vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XB3 bm bm vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XB4 bo bm vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* At 64 um2 pair and 32 um2 mirror sides the mirror pole left 45 degrees of margin in the buffer loop.
XBT bt vbna vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.4p pd=8.68u ps=17.36u
* one vbna unit, 2 uA
XBP cmb_out bo vdd vdd sg13_lv_pmos w=16u l=2u ng=2 ad=2.72p as=4.8p pd=16.68u ps=33.36u
* density of XB3 at four times its current, so bo sits at bm and the buffer has no systematic offset
XBS1 cmb_out vbna vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.4p pd=8.68u ps=17.36u
XBS2 cmb_out vbna vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.4p pd=8.68u ps=17.36u
* two vbna units, 4 uA: the output pole stays far enough above the crossover for 60 degrees
XBC bo bz cap_cmim w=30u l=30u
XBZ bz cmb_out vss rsil w=1u l=2800u b=0
* Miller capacitor 1.35 pF with a 20 kohm zero resistor (10 kohm gave 61 degrees at fast_hot)
XBR cmb_out vcmo vss rsil w=2u l=140u b=0
* 500 ohm isolates the load capacitance from the loop

* vcref, the replica output common mode through a low-pass
* No DC current may flow here: vcmi is a 32 kohm node, and any level shift through it moves vcmo off the stages'
* own output common mode, and the gain law with it.
XRC vcmi vcref vss rhigh w=0.5u l=400u b=0
* about 1.1 Mohm
XCR1 vss vcref vss vss sg13_hv_nmos w=20u l=20u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XCR2 vss vcref vss vss sg13_hv_nmos w=20u l=20u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XCR3 vss vcref vss vss sg13_hv_nmos w=20u l=20u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
* about 4.7 pF of thick-oxide gate, 30 kHz, keeps the T/R servo's and the vcmi replica's noise off the auxiliary
* pairs; a thin-oxide gate here leaked 0.24 uA at fast_hot

.ends vga_bias
