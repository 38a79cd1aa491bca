VGA law at -20 and 85 C with the trims found at 27 C, against the trims found at each temperature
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

* Newton steps of more than 10 V damped, as in gain_mismatch (design notes, A failed operating point in a mismatch
* sample)
.option nodedamping

.control
set num_threads=1
set ctrl = xvga.xctrl

* search at 27 C
option temp=27
.include trim_search.inc
setplot const
let found_in = code_in
let found_out = code_out
let bottom = 0
let top = 0
let span_kept = 0
let top_kept = 0
let span_moved = 0
let top_moved = 0

foreach temperature -20 85
  option temp=$temperature

  * the codes of 27 C
  alter vticode dc = $&found_in
  alter vtocode dc = $&found_out
  alter vctl dc = 0.2
  ac lin 1 300k 300k
  let bottom = db(v(outp) - v(outn))
  destroy all
  alter vctl dc = 1.0
  ac lin 1 300k 300k
  let top = db(v(outp) - v(outn))
  destroy all
  let span_kept = top - bottom
  let top_kept = top

  * the codes found at this temperature
  .include trim_search.inc
  alter vctl dc = 0.2
  ac lin 1 300k 300k
  let bottom = db(v(outp) - v(outn))
  destroy all
  alter vctl dc = 1.0
  ac lin 1 300k 300k
  let top = db(v(outp) - v(outn))
  destroy all
  let span_moved = span_kept - (top - bottom)
  let top_moved = top_kept - top
  echo "at $temperature C: span_db = $&span_kept max_db = $&top_kept"
  echo "at $temperature C against a search there: span_shift_db = $&span_moved max_shift_db = $&top_moved"
end
.endc
.end
