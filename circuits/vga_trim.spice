* vga_trim: replica trims T1 (input) and T2 (output) and the calibration switches on the law currents
.include vga_tdac.spice

.subckt vga_trim ti0 ti1 ti2 ti3 ti4 ti5 ti6 to0 to1 to2 to3 to4 to5 to6 cal rip rin gp gn dp dn np nn refp refn
+ vcm vcref tcp tcn vbgen vdd vss

* input trim, in series with the replica's gates
XT1 ti0 ti1 ti2 ti3 ti4 ti5 ti6 cal gp gn rip rin vbgen vdd vss vga_tdac rl=927u
* 12.7 kohm: LSB 0.097 mV at tt, so 0.095 to 0.099 mV over the corners and temperature ends

* output trim, the replica's auxiliary gates against vcref
XT2 to0 to1 to2 to3 to4 to5 to6 cal tcn tcp vcref vcref vbgen vdd vss vga_tdac rl=4130u
* 56.7 kohm: 0.43 mV at the gates, times 0.35 to 0.38 from the gates to the replica output at the bottom of
* the law, so 0.15 to 0.17 mV there and at least 9.5 mV either side

* calibration mode
XCA caln cal vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XCB caln cal vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* minimum gates on the pin, for its gate leakage
XCC calb caln vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCD calb caln vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* law currents to the strings, open in calibration
* Transmission gates: at slow_cold a W 4 um PMOS alone dropped 0.38 V at 5 uA with refn at 0.60 V, and
* the NMOS takes L 0.3 um, whose threshold there is lower than at the minimum length.
XSDP rip calb dp vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XSDPN rip caln dp vss sg13_lv_nmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSDN dn calb rin vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XSDNN dn caln rin vss sg13_lv_nmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSNP refp calb np vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XSNPN refp caln np vss sg13_lv_nmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSNN nn calb refn vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XSNNN nn caln refn vss sg13_lv_nmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* law currents to vcm in calibration
XHDP vcm caln dp vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XHDPN vcm calb dp vss sg13_lv_nmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XHDN dn caln vcm vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XHDNN dn calb vcm vss sg13_lv_nmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XHNP vcm caln np vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XHNPN vcm calb np vss sg13_lv_nmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XHNN nn caln vcm vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XHNNN nn calb vcm vss sg13_lv_nmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

.ends vga_trim
