* Trim search as the receiver's controller runs it: a null at the top of the law sets the input trim with the
* output trim held, a null at the bottom sets the output trim, and the pair is repeated once. Each null is a
* seven-step successive approximation on calout. Both nulls are linear in the two codes, so the replica's
* output difference is read at three code pairs in each phase, the sequence is run on that plane, and calout
* is then confirmed at the found code and its neighbour, stepping the code where the plane was off.
* Needs the sources of trim_pins.spice and the variable ctrl, vga_ctrl's instance path.
setplot const
let logic_high = @vdd[dc]
let point_error = 0
let point_calout = 0
let cal_on = 1
let code_in = 64
let code_out = 64
let phase_top = 1
let bit_index = 0
let level = 0
let trial = 0
let plane = 0
let found = 0
let job = 0
let job_error = vector(6)
compose job_in values 64 80 64 64 80 64
compose job_out values 64 64 80 64 64 80
compose job_top values 1 1 1 0 0 0
let walk_code = 0
let walk_low = 0
let walk_high = 0
let walk_error = 0
let walk_next = 0
let walk_steps = 0
let walk_done = 0
let out_held = 64
let error_top = 0
let error_bottom = 0
let error_top_next = 0
let error_bottom_next = 0
let code_margin = 0
let residual_in_lsb = 0
let residual_out_lsb = 0

* the plane
repeat 6
  let code_in = job_in[job]
  let code_out = job_out[job]
  let phase_top = job_top[job]
  .include trim_codes.inc
  .include trim_op.inc
  let job_error[job] = point_error
  let job = job + 1
end
let slope_in_top = (job_error[1] - job_error[0]) / 16
let slope_out_top = (job_error[2] - job_error[0]) / 16
let slope_in_bottom = (job_error[4] - job_error[3]) / 16
let slope_out_bottom = (job_error[5] - job_error[3]) / 16

* the controller's sequence on the plane: calout is high while the replica's output difference is below zero
let code_in = 64
let code_out = 64
repeat 2
  let found = 0
  let bit_index = 6
  repeat 7
    let trial = found + 2^bit_index
    let plane = job_error[0] + slope_in_top * (trial - 64) + slope_out_top * (code_out - 64)
    if plane < 0
      let found = trial
    end
    let bit_index = bit_index - 1
  end
  let code_in = found
  let out_held = code_out
  let found = 0
  let bit_index = 6
  repeat 7
    let trial = found + 2^bit_index
    let plane = job_error[3] + slope_in_bottom * (code_in - 64) + slope_out_bottom * (trial - 64)
    if plane < 0
      let found = trial
    end
    let bit_index = bit_index - 1
  end
  let code_out = found
end

* confirmation: calout high at the code and low at the next, stepping at most six times in each null
let code_out = out_held
foreach phase 1 0
  let phase_top = $phase
  if phase_top = 1
    let walk_code = code_in
  else
    let found = 0
    let bit_index = 6
    repeat 7
      let trial = found + 2^bit_index
      let plane = job_error[3] + slope_in_bottom * (code_in - 64) + slope_out_bottom * (trial - 64)
      if plane < 0
        let found = trial
      end
      let bit_index = bit_index - 1
    end
    let walk_code = found
  end
  let walk_low = -1
  let walk_high = -1
  let walk_steps = 0
  let walk_done = 0
  while walk_done = 0
    if walk_low < 0
      if phase_top = 1
        let code_in = walk_code
      else
        let code_out = walk_code
      end
      .include trim_codes.inc
      .include trim_op.inc
      let walk_low = point_calout gt logic_high / 2
      let walk_error = point_error
    end
    if walk_high < 0
      if walk_code >= 127
        let walk_high = 0
      else
        if phase_top = 1
          let code_in = walk_code + 1
        else
          let code_out = walk_code + 1
        end
        .include trim_codes.inc
        .include trim_op.inc
        let walk_high = point_calout gt logic_high / 2
        let walk_next = point_error
      end
    end
    let walk_done = 1
    if walk_low = 0
      if walk_code > 0
        let walk_code = walk_code - 1
        let walk_next = walk_error
        let walk_high = 0
        let walk_low = -1
        let walk_done = 0
      end
    else
      if walk_high = 1
        let walk_code = walk_code + 1
        let walk_low = 1
        let walk_error = walk_next
        let walk_high = -1
        let walk_done = 0
      end
    end
    let walk_steps = walk_steps + 1
    if walk_steps > 6
      let walk_done = 1
    end
  end
  if walk_code >= 127
    let walk_next = walk_error + slope_in_top * phase_top + slope_out_bottom * (1 - phase_top)
  end
  if phase_top = 1
    let code_in = walk_code
    let error_top = walk_error
    let error_top_next = walk_next
  else
    let code_out = walk_code
    let error_bottom = walk_error
    let error_bottom_next = walk_next
  end
end

* residuals in LSB of the trim that set each null, in operation: the top one moved to the final output code on
* the plane, and both with the half LSB that calibration mode steps each trim down added back
let residual_in_lsb = (error_top + slope_out_top * (code_out - out_held)) / slope_in_top + 0.5
let residual_out_lsb = error_bottom / slope_out_bottom + 0.5
let code_margin = code_in
if 127 - code_in < code_margin
  let code_margin = 127 - code_in
end
if code_out < code_margin
  let code_margin = code_out
end
if 127 - code_out < code_margin
  let code_margin = 127 - code_out
end
echo "trim_code_in = $&code_in"
echo "trim_code_out = $&code_out"
echo "trim_code_margin = $&code_margin"
echo "trim_residual_in_lsb = $&residual_in_lsb"
echo "trim_residual_out_lsb = $&residual_out_lsb"

* back to normal operation at the found codes
let cal_on = 0
let phase_top = 0
.include trim_codes.inc
