* vga_ota: five-transistor offset-loop OTA, NMOS input pair, PMOS mirror
.subckt vga_ota inp inn out mg vbota vdd vss

* tail, one vbota unit
XMT tail vbota vss vss sg13_lv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* input pair
* 6 um2 for sigma(dVth) 2.3 mV; W/L 1/150 gives VA 4.8 V (gain 40 dB) and Vgs 0.25 V for the vc low swing
XM1 mg inp tail vss sg13_lv_nmos w=0.2u l=30u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
XM2 out inn tail vss sg13_lv_nmos w=0.2u l=30u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u

* mirror
* 4 um2 for 1.4 mV input-referred; W/L 1/16 raises Vsg to 0.23 V at 85 C, the headroom of vc above mg
XM3 mg mg vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM4 out mg vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends vga_ota
