vga_ctrl calibration decision in time: half an LSB of the output trim either side of calout's threshold
.include ../../circuits/vga_ctrl.spice
.include ../../circuits/vga_bias.spice
.include ../fixture.spice

.include ../trim_pins.spice

Vdd vdd 0 {vdd}
Vbg vbg 0 1.2
Xref vbg ibias vdd 0 vga_iref
Vctl ctl 0 0.2
Rctl ctl vctrl 10k
Xctrl vctrl vg vg vi vi vcmo vbn vbna vcref vbgen cal calhi calrst calout ti0 ti1 ti2 ti3 ti4 ti5 ti6 to0 to1 to2
+ to3 to4 to5 to6 vdd 0 vga_ctrl
Xbias ibias vbn vbna vbgen vbota vcref vcmo vcmi trs trs cmb cmb vdd 0 vga_bias

* the three signal stages on vg, and calout into a logic input
Xs1 vcmo vcmo s1p s1n vg vcref vcref vbn vbna vdd 0 vga_stage
Xs2 vcmo vcmo s2p s2n vg vcref vcref vbn vbna vdd 0 vga_stage
Xs3 vcmo vcmo s3p s3n vg vcref vcref vbn vbna vdd 0 vga_stage
Ccal calout 0 5f

.control
set num_threads=1
set ctrl = xctrl
.include ../trim_search.inc

* calout's threshold at the bottom, then the code pairs nearest half an LSB of the output trim either side of it
setplot const
let error_low = error_bottom
let error_high = error_bottom_next
let phase_top = 0
.include ../trim_threshold.inc
let lsb_out = slope_out_bottom
let half_level = logic_high / 2
let lsb_out_mv = 1000 * slope_out_bottom
let pick_in = vector(2)
let pick_out = vector(2)
let pick_error = vector(2)
let pick_gap = 0
let side = 0
repeat 2
  let pick_gap = 1
  let vernier_main = -3
  repeat 7
    let vernier_fine = -10
    repeat 21
      let vernier_value = error_base + slope_out_bottom * vernier_main + slope_in_bottom * vernier_fine
      if abs(vernier_value - threshold - (2 * side - 1) * 0.5 * lsb_out) < pick_gap
        let pick_gap = abs(vernier_value - threshold - (2 * side - 1) * 0.5 * lsb_out)
        let pick_out[side] = base_out + vernier_main
        let pick_in[side] = base_in + vernier_fine
        let pick_error[side] = vernier_value
      end
      let vernier_fine = vernier_fine + 1
    end
    let vernier_main = vernier_main + 1
  end
  let side = side + 1
end

* A decision ten LSB on the other side, then 60 us of reset over the step to the code pair and 10 us to decide:
* calout must rise below the threshold and stay low above it. A wrong level at the end counts as no decision
* within the 10 us.
let decision_time = vector(2)
let code_a_in = 0
let code_a_out = 0
let code_b_in = 0
let code_b_out = 0
let step_in = 0
let step_out = 0
let offset_lsb = 0
let final = 0
let side = 0
repeat 2
  let code_b_in = pick_in[side]
  let code_b_out = pick_out[side]
  let code_a_in = code_b_in
  let code_a_out = code_b_out + 10 * (1 - 2 * side)
  let step_in = code_b_in - code_a_in
  let step_out = code_b_out - code_a_out
  let offset_lsb = (pick_error[side] - threshold) / lsb_out
  echo "decision from codes $&code_a_in $&code_a_out to $&code_b_in $&code_b_out, $&offset_lsb LSB from the threshold"
  alterparam trim_cal = $&logic_high
  alterparam trim_calhi = 0
  alterparam trim_in = $&code_a_in
  alterparam trim_out = $&code_a_out
  alterparam trim_step_in = $&step_in
  alterparam trim_step_out = $&step_out
  alterparam trim_reset = $&logic_high
  reset
  tran 10n 90u
  let final = v(calout)[length(v(calout)) - 1]
  if side = 0
    if final > half_level
      meas tran crossing when v(calout) = $&half_level rise=last
      let decision_time[side] = 1e6 * (crossing - 80.01e-6)
    else
      let decision_time[side] = 10
    end
  else
    if final < half_level
      meas tran crossing when v(calout) = $&half_level cross=last
      let decision_time[side] = 1e6 * (crossing - 80.01e-6)
      if decision_time[side] < 0
        let decision_time[side] = 0
      end
    else
      let decision_time[side] = 10
    end
  end
  destroy all
  let side = side + 1
end
let worst = decision_time[0]
if decision_time[1] > worst
  let worst = decision_time[1]
end
let decision_up = decision_time[0]
let decision_down = decision_time[1]
echo "decision_up_us = $&decision_up"
echo "decision_down_us = $&decision_down"
echo "decision_us = $&worst"
echo "output_trim_step_mv = $&lsb_out_mv"
.endc
.end
