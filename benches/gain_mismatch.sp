VGA gain against vctrl at 300 kHz for the mismatch samples, after the trim search (and at three points before it)
.include ../circuits/vga.spice
.include fixture.spice
.include trim_pins.spice

Vdd vdd 0 {vdd}
Vbg vbg 0 1.2
Xref vbg ibias vdd 0 vga_iref
Vctl ctl 0 1.0
Rctl ctl vctrl 10k
Vsp srcp vcmo dc 0 ac 0.5
Vsn srcn vcmo dc 0 ac 0.5 180
Rsp srcp inp 500
Rsn srcn inn 500
Xvga inp inn outp outn vctrl ibias vcmo cal calhi calrst calout ti0 ti1 ti2 ti3 ti4 ti5 ti6 to0 to1 to2 to3 to4
+ to5 to6 vdd 0 vga
Xload outp outn 0 vga_load

* ngspice damps a Newton step of more than 10 V (nodedamping). The kit's PSP103 does not limit its voltage steps,
* and from 0 V the direct iteration fails at every point: in one or two of the 30 samples a point then failed
* every stepping method and the transient fallback, and a start of vc and vcref near their solution, or
* of every node at mid-rail, moved the failure to another sample (design notes, A failed operating point in a
* mismatch sample). Damping changes only the iteration's path, never its solution.
.option nodedamping

.control
set num_threads=1

set appendwrite
shell rm -f gain.txt gain_untrimmed.txt

* the law at the middle codes, before the trims
foreach val 0.2 0.6 1.0
  alter vctl dc = $val
  ac lin 1 300k 300k
  let vset = $val
  let gain = db(v(outp) - v(outn))
  wrdata gain_untrimmed.txt vset gain
  destroy all
end

* trims found in calibration, then normal mode at the found codes
set ctrl = xvga.xctrl
.include trim_search.inc

foreach val 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0
  alter vctl dc = $val
  ac lin 1 300k 300k
  let vset = $val
  let gain = db(v(outp) - v(outn))
  wrdata gain.txt vset gain
  destroy all
end
.endc
.end
