Drawn gain core alone at its maximum gain: bandwidth and gain
* vga_core with the 1 kohm differential source, vg at the top of its range (vdd - 0.1 V), the tails
* biased from bench currents through diodes of the tail units, vc held at vcref, and the load of the
* specification's bandwidth row (1 pF on each output, 50 kohm between them).
.include ../circuits/vga_core.spice
* KLU: the extracted core's coupling capacitors make the SPARSE solver's AC matrix dense (minutes a run)
.option klu

Vdd vdd 0 {vdd}

* tail bias: 75 uA a side is six units of 12.5 uA; the auxiliary tails are 2 uA units
Ibn vdd vbn 12.5u
XNB vbn vbn 0 0 sg13_lv_nmos w=16u l=4u ng=2 ad=2.72p as=4.8p pd=16.68u ps=33.36u
Iba vdd vbna 2u
XNA vbna vbna 0 0 sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.4p pd=8.68u ps=17.36u

* vcref as the stages' output common mode: a load resistor of the stage carrying the 87 uA a side
* that a load carries (75 uA of the pair and 12 uA of the auxiliary pair); the source's common mode too
XRR vdd vcref 0 rsil w=1u l=760u b=0
Icr vcref 0 87u
Vc vc vcref 0

* vg at the top of its range
Vg vg 0 {vdd - 0.1}

* 1 kohm differential source
Vsp srcp vcref dc 0 ac 0.5
Vsn srcn vcref dc 0 ac 0.5 180
Rsp srcp inp 500
Rsn srcn inn 500

Xcore inp inn outp outn vg vc vcref vbn vbna vdd 0 vga_core
Clp outp 0 1p
Cln outn 0 1p
Rld outp outn 50k

.control
set num_threads=1
op
let cm = (v(outp) + v(outn))/2
echo "output common mode $&cm V, vcref $&v(vcref) V"
ac dec 40 1k 1g
let g = db(v(outp) - v(outn))
let g0 = g[0]
let g3 = g0 - 3
meas ac f3db when g=$&g3 fall=1
let bw = f3db/1e6
echo "gain_db = $&g0"
echo "bw_mhz = $&bw"
.endc
.end
