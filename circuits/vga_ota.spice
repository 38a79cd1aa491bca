* vga_ota: symmetric offset-loop OTA, NMOS input pair, two PMOS mirrors and an NMOS mirror
.subckt vga_ota inp inn out vbota vdd vss

* tail, two vbota units against the diode's three, 1.7, 2.2 and 3.6 nA at slow_cold, tt and fast_hot
* Slew sets start-up (vc charges from 0 V onto 19 pF) and gm the high-pass corner: under 5 ms needs about 1.2,
* 1.5 and 2.1 nA there, under 3 kHz at most 2.3 nA at slow_cold.
XMT1 tail vbota vss vss sg13_lv_nmos w=0.2u l=30u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
XMT2 tail vbota vss vss sg13_lv_nmos w=0.2u l=30u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u

* input pair
* 6 um2 for sigma(dVth) 2.3 mV; W/L 1/150 keeps it in weak inversion at a nA, so gm is the tail's alone
XM1 da inp tail vss sg13_lv_nmos w=0.2u l=30u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
XM2 db inn tail vss sg13_lv_nmos w=0.2u l=30u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u

* PMOS mirrors, 1:1
* 4 um2 each for about 1.4 mV input-referred; L 8 um for the output resistance. Larger gates would bring their
* pole (gm/C near 40 kHz at 1 nA) too close to the loop's 1 to 3 kHz corner.
XP1 da da vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP3 out da vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP2 db db vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP4 dn db vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* NMOS mirror, improved Wilson
* In weak inversion these NMOS devices have an Early voltage near 4 V even at L 60 um, so a simple mirror with
* its diode at Vgs (0.08 to 0.2 V) and its copy at vc gave 15 to 24% more current out (4 to 10 mV of offset).
* XN4 holds XN1 at XN2's Vds, and XN3 takes the output swing.
XN1 dz dy vss vss sg13_lv_nmos w=0.4u l=60u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XN2 dy dy vss vss sg13_lv_nmos w=0.4u l=60u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
* W/L 1/150 as the pair for Vgs of 0.09 V (fast_hot) to 0.19 V (slow_cold); 24 um2 for about 1.2 mV input-referred
XN4 dn dn dz vss sg13_lv_nmos w=0.2u l=30u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
XN3 out dn dy vss sg13_lv_nmos w=0.2u l=30u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
* the output holds its current down to about 0.1 V, where the five-transistor OTA stopped at its tail node

.ends vga_ota
