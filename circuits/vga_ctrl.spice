* vga_ctrl: Taylor currents N and D, replica stage with its trims, and gain servo
.include vga_law.spice
.include vga_trim.spice
.include vga_servo.spice
.include vga_stage.spice

.subckt vga_ctrl vctrl vg vgr vio vii vcm vbn vbna vcref vbgen cal calhi calrst calout ti0 ti1 ti2 ti3 ti4 ti5
+ ti6 to0 to1 to2 to3 to4 to5 to6 vdd vss

* Taylor currents
Xlaw vctrl np nn dp dn vbgen vio vii vdd vss vga_law

* trims and calibration switches
* In calibration N and D return to vcm instead of the strings, so the replica's input is the input trim alone
* and the reference is zero.
Xtrim ti0 ti1 ti2 ti3 ti4 ti5 ti6 to0 to1 to2 to3 to4 to5 to6 cal rip rin gp gn dp dn np nn refp refn vcm vcref
+ tcp tcn vbgen vdd vss vga_trim

* replica input string, D through R_A = 2 x 10 units centred on the mixer common mode
* The strings share one rppd unit, so R_B / R_A is a ratio of counts: 2.2 a stage puts the chain law near
* -1.4 to 40 dB at tt, 1 dB under the first plan, because the ceiling at fast_hot is only about 40 dB.
XRA1 rip ra1 vss rppd w=1u l=6u b=0
XRA2 ra1 ra2 vss rppd w=1u l=6u b=0
XRA3 ra2 ra3 vss rppd w=1u l=6u b=0
XRA4 ra3 ra4 vss rppd w=1u l=6u b=0
XRA5 ra4 ra5 vss rppd w=1u l=6u b=0
XRA6 ra5 ra6 vss rppd w=1u l=6u b=0
XRA7 ra6 ra7 vss rppd w=1u l=6u b=0
XRA8 ra7 ra8 vss rppd w=1u l=6u b=0
XRA9 ra8 ra9 vss rppd w=1u l=6u b=0
XRA10 ra9 vcm vss rppd w=1u l=6u b=0
XRA11 vcm ra11 vss rppd w=1u l=6u b=0
XRA12 ra11 ra12 vss rppd w=1u l=6u b=0
XRA13 ra12 ra13 vss rppd w=1u l=6u b=0
XRA14 ra13 ra14 vss rppd w=1u l=6u b=0
XRA15 ra14 ra15 vss rppd w=1u l=6u b=0
XRA16 ra15 ra16 vss rppd w=1u l=6u b=0
XRA17 ra16 ra17 vss rppd w=1u l=6u b=0
XRA18 ra17 ra18 vss rppd w=1u l=6u b=0
XRA19 ra18 ra19 vss rppd w=1u l=6u b=0
XRA20 ra19 rin vss rppd w=1u l=6u b=0

* reference string, N through R_B = 2 x 22 units, 150 mV at the top of the law
XRB1 refp rb1 vss rppd w=1u l=6u b=0
XRB2 rb1 rb2 vss rppd w=1u l=6u b=0
XRB3 rb2 rb3 vss rppd w=1u l=6u b=0
XRB4 rb3 rb4 vss rppd w=1u l=6u b=0
XRB5 rb4 rb5 vss rppd w=1u l=6u b=0
XRB6 rb5 rb6 vss rppd w=1u l=6u b=0
XRB7 rb6 rb7 vss rppd w=1u l=6u b=0
XRB8 rb7 rb8 vss rppd w=1u l=6u b=0
XRB9 rb8 rb9 vss rppd w=1u l=6u b=0
XRB10 rb9 rb10 vss rppd w=1u l=6u b=0
XRB11 rb10 rb11 vss rppd w=1u l=6u b=0
XRB12 rb11 rb12 vss rppd w=1u l=6u b=0
XRB13 rb12 rb13 vss rppd w=1u l=6u b=0
XRB14 rb13 rb14 vss rppd w=1u l=6u b=0
XRB15 rb14 rb15 vss rppd w=1u l=6u b=0
XRB16 rb15 rb16 vss rppd w=1u l=6u b=0
XRB17 rb16 rb17 vss rppd w=1u l=6u b=0
XRB18 rb17 rb18 vss rppd w=1u l=6u b=0
XRB19 rb18 rb19 vss rppd w=1u l=6u b=0
XRB20 rb19 rb20 vss rppd w=1u l=6u b=0
XRB21 rb20 rb21 vss rppd w=1u l=6u b=0
XRB22 rb21 vcm vss rppd w=1u l=6u b=0
XRB23 vcm rb23 vss rppd w=1u l=6u b=0
XRB24 rb23 rb24 vss rppd w=1u l=6u b=0
XRB25 rb24 rb25 vss rppd w=1u l=6u b=0
XRB26 rb25 rb26 vss rppd w=1u l=6u b=0
XRB27 rb26 rb27 vss rppd w=1u l=6u b=0
XRB28 rb27 rb28 vss rppd w=1u l=6u b=0
XRB29 rb28 rb29 vss rppd w=1u l=6u b=0
XRB30 rb29 rb30 vss rppd w=1u l=6u b=0
XRB31 rb30 rb31 vss rppd w=1u l=6u b=0
XRB32 rb31 rb32 vss rppd w=1u l=6u b=0
XRB33 rb32 rb33 vss rppd w=1u l=6u b=0
XRB34 rb33 rb34 vss rppd w=1u l=6u b=0
XRB35 rb34 rb35 vss rppd w=1u l=6u b=0
XRB36 rb35 rb36 vss rppd w=1u l=6u b=0
XRB37 rb36 rb37 vss rppd w=1u l=6u b=0
XRB38 rb37 rb38 vss rppd w=1u l=6u b=0
XRB39 rb38 rb39 vss rppd w=1u l=6u b=0
XRB40 rb39 rb40 vss rppd w=1u l=6u b=0
XRB41 rb40 rb41 vss rppd w=1u l=6u b=0
XRB42 rb41 rb42 vss rppd w=1u l=6u b=0
XRB43 rb42 rb43 vss rppd w=1u l=6u b=0
XRB44 rb43 refn vss rppd w=1u l=6u b=0

* replica, unloaded, gates through the input trim, auxiliary gates on the output trim
Xrep gp gn rop ron vgr tcp tcn vbn vbna vdd vss vga_stage

* servo, replica outp against the upper end of the reference string, outn against the lower end
Xservo refp rop ron refn vg vbgen vbn cal calhi calrst calout vdd vss vga_servo

* wire (with the replica's own output wiring, 5 fF a side: vga_stage carries no wire loads, since the
* signal stages' wiring comes from the drawn core's extraction)
CWG vg vss 20f
CWR1 rop vss 8f
CWR2 ron vss 8f

.ends vga_ctrl
