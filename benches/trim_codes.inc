* pins from the const vectors code_in, code_out, phase_top and cal_on
let level = logic_high * phase_top
alter vcalhi dc = $&level
let level = logic_high * cal_on
alter vcal dc = $&level
alter vticode dc = $&code_in
alter vtocode dc = $&code_out
