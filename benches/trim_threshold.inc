* calout's threshold in one phase (phase_top) to a small part of an LSB: bisection between the found code
* (error_low, calout high) and the next (error_high), on code pairs that step the other trim as a vernier
setplot const
let error_base = 0
let kept_out = 0
let target = 0
let main_slope = 0
let fine_slope = 0
let threshold = 0
let threshold_span = 0
let cal_on = 1
let base_in = code_in
let error_base = error_low
let base_out = code_out
let kept_out = code_out
if phase_top = 1
  let base_out = out_held
  let main_slope = slope_in_top
  let fine_slope = slope_out_top
else
  let main_slope = slope_out_bottom
  let fine_slope = slope_in_bottom
end
let vernier_best = 0
let vernier_gap = 0
let vernier_main = 0
let vernier_fine = 0
let vernier_value = 0
let pick_main = 0
let pick_fine = 0
let bisection = 0
repeat 4
  let target = (error_low + error_high) / 2
  let vernier_gap = abs(error_high - error_low)
  let vernier_best = 0
  let vernier_main = -3
  repeat 7
    let vernier_fine = -10
    repeat 21
      let vernier_value = error_base + main_slope * vernier_main + fine_slope * vernier_fine
      if abs(vernier_value - target) < vernier_gap
        if (vernier_value - error_low) * (error_high - vernier_value) > 0.0004 * (error_high - error_low)^2
          let vernier_gap = abs(vernier_value - target)
          let pick_main = vernier_main
          let pick_fine = vernier_fine
          let vernier_best = 1
        end
      end
      let vernier_fine = vernier_fine + 1
    end
    let vernier_main = vernier_main + 1
  end
  if vernier_best = 1
    if phase_top = 1
      let code_in = base_in + pick_main
      let code_out = base_out + pick_fine
    else
      let code_in = base_in + pick_fine
      let code_out = base_out + pick_main
    end
    if code_in >= 0
      if code_in <= 127
        if code_out >= 0
          if code_out <= 127
            .include trim_codes.inc
            .include trim_op.inc
            let vernier_value = point_error
            if point_calout gt logic_high / 2
              let error_low = vernier_value
            else
              let error_high = vernier_value
            end
            let bisection = bisection + 1
          end
        end
      end
    end
  end
end
let threshold = (error_low + error_high) / 2
let threshold_span = abs(error_high - error_low) / main_slope
let code_in = base_in
let code_out = kept_out
let cal_on = 0
let phase_top = 0
.include trim_codes.inc
