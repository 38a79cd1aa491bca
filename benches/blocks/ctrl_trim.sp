vga_ctrl trim search: found codes, residuals against the servo's operating balance, calibration threshold
.include ../../circuits/vga_ctrl.spice
.include ../../circuits/vga_bias.spice
.include ../fixture.spice
.include ../trim_pins.spice

Vdd vdd 0 {vdd}
Vbg vbg 0 1.2
Xref vbg ibias vdd 0 vga_iref
Vctl ctl 0 1.0
Rctl ctl vctrl 10k
Xctrl vctrl vg vg vi vi vcmo vbn vbna vcref vbgen cal calhi calrst calout ti0 ti1 ti2 ti3 ti4 ti5 ti6 to0 to1 to2
+ to3 to4 to5 to6 vdd 0 vga_ctrl
Xbias ibias vbn vbna vbgen vbota vcref vcmo vcmi trs trs cmb cmb vdd 0 vga_bias

* the three signal stages on vg, so the servo's output stage sinks their gate ladders as in the whole VGA
Xs1 vcmo vcmo s1p s1n vg vcref vcref vbn vbna vdd 0 vga_stage
Xs2 vcmo vcmo s2p s2n vg vcref vcref vbn vbna vdd 0 vga_stage
Xs3 vcmo vcmo s3p s3n vg vcref vcref vbn vbna vdd 0 vga_stage

.control
set num_threads=1
set ctrl = xctrl
.include ../trim_search.inc

* the servo's balance in operation at the found codes, at the top and the bottom of the law
setplot const
let balance_top = 0
let balance_bottom = 0
let calibrated_top = 0
let threshold_top = 0
let threshold_top_span = 0
let threshold_bottom = 0
let threshold_bottom_span = 0
let balance = vector(2)
dc vctl 0.2 1.0 0.8
let balance = v(xctrl.rop) - v(xctrl.ron) - (v(xctrl.refp) - v(xctrl.refn))
destroy all
let balance_bottom = balance[0]
let balance_top = balance[1]

* the replica at the found codes in calibration at the top (the search read it with the output trim it held)
let cal_on = 1
let phase_top = 1
.include ../trim_codes.inc
.include ../trim_op.inc
let calibrated_top = point_error

* calout's threshold in each phase
setplot const
let error_low = error_top
let error_high = error_top_next
let phase_top = 1
.include ../trim_threshold.inc
let threshold_top = threshold
let threshold_top_span = threshold_span
let error_low = error_bottom
let error_high = error_bottom_next
let phase_top = 0
.include ../trim_threshold.inc
let threshold_bottom = threshold
let threshold_bottom_span = threshold_span

* residuals against the operating balance, in LSB of the trim that sets each null, with the half LSB that
* calibration mode steps each trim down added back (the trim block bench measures that step)
let residual_top = (calibrated_top - balance_top) / slope_in_top + 0.5
let residual_bottom = (error_bottom - balance_bottom) / slope_out_bottom + 0.5
let worst = abs(residual_top)
if abs(residual_bottom) > worst
  let worst = abs(residual_bottom)
end
let threshold_offset_top = (threshold_top - balance_top) / slope_in_top
let threshold_offset_bottom = (threshold_bottom - balance_bottom) / slope_out_bottom
let lsb_in_top_mv = 1000 * slope_in_top
let lsb_out_bottom_mv = 1000 * slope_out_bottom
echo "trim_block_residual_lsb = $&worst"
echo "residual_top_lsb = $&residual_top"
echo "residual_bottom_lsb = $&residual_bottom"
echo "threshold_against_balance_top_lsb = $&threshold_offset_top"
echo "threshold_against_balance_bottom_lsb = $&threshold_offset_bottom"
echo "threshold_resolution_top_lsb = $&threshold_top_span"
echo "threshold_resolution_bottom_lsb = $&threshold_bottom_span"
echo "replica_output_step_top_mv = $&lsb_in_top_mv"
echo "replica_output_step_bottom_mv = $&lsb_out_bottom_mv"
.endc
.end
