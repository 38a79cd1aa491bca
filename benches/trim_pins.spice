* Calibration and trim pins of the VGA as the receiver's controller drives them: one source a code, decoded
* into its seven pins, so that a search can sweep a code in one DC analysis. Normal mode at the middle codes
* until a bench's search alters them.
* The parameters set the state that a transient starts from after alterparam and reset (a search alters the
* sources directly), and the step sources add a change of both codes and a reset pulse at trim_step_time;
* they are zero unless a bench sets them.
.param trim_cal=0 trim_calhi=0 trim_in=64 trim_out=64 trim_step_in=0 trim_step_out=0 trim_step_time=20u
.param trim_reset=0 trim_reset_time=60u
Vcal cal 0 {trim_cal}
Vcalhi calhi 0 {trim_calhi}
Vcalrst calrst calrst_step 0
Vstep_rst calrst_step 0 pwl(0 {trim_reset} 2u {trim_reset} 2.01u 0 {trim_step_time} 0 {trim_step_time + 10n}
+ {trim_reset} {trim_step_time + trim_reset_time} {trim_reset} {trim_step_time + trim_reset_time + 10n} 0)
Vticode ticode ticode_step {trim_in}
Vstep_in ticode_step 0 pwl(0 0 {trim_step_time} 0 {trim_step_time + 10n} {trim_step_in})
Vtocode tocode tocode_step {trim_out}
Vstep_out tocode_step 0 pwl(0 0 {trim_step_time} 0 {trim_step_time + 10n} {trim_step_out})
Bti0 ti0 0 v = {vdd} * (floor(v(ticode) + 0.5) - 2 * floor((v(ticode) + 0.5) / 2))
Bti1 ti1 0 v = {vdd} * (floor((v(ticode) + 0.5) / 2) - 2 * floor((v(ticode) + 0.5) / 4))
Bti2 ti2 0 v = {vdd} * (floor((v(ticode) + 0.5) / 4) - 2 * floor((v(ticode) + 0.5) / 8))
Bti3 ti3 0 v = {vdd} * (floor((v(ticode) + 0.5) / 8) - 2 * floor((v(ticode) + 0.5) / 16))
Bti4 ti4 0 v = {vdd} * (floor((v(ticode) + 0.5) / 16) - 2 * floor((v(ticode) + 0.5) / 32))
Bti5 ti5 0 v = {vdd} * (floor((v(ticode) + 0.5) / 32) - 2 * floor((v(ticode) + 0.5) / 64))
Bti6 ti6 0 v = {vdd} * (floor((v(ticode) + 0.5) / 64) - 2 * floor((v(ticode) + 0.5) / 128))
Bto0 to0 0 v = {vdd} * (floor(v(tocode) + 0.5) - 2 * floor((v(tocode) + 0.5) / 2))
Bto1 to1 0 v = {vdd} * (floor((v(tocode) + 0.5) / 2) - 2 * floor((v(tocode) + 0.5) / 4))
Bto2 to2 0 v = {vdd} * (floor((v(tocode) + 0.5) / 4) - 2 * floor((v(tocode) + 0.5) / 8))
Bto3 to3 0 v = {vdd} * (floor((v(tocode) + 0.5) / 8) - 2 * floor((v(tocode) + 0.5) / 16))
Bto4 to4 0 v = {vdd} * (floor((v(tocode) + 0.5) / 16) - 2 * floor((v(tocode) + 0.5) / 32))
Bto5 to5 0 v = {vdd} * (floor((v(tocode) + 0.5) / 32) - 2 * floor((v(tocode) + 0.5) / 64))
Bto6 to6 0 v = {vdd} * (floor((v(tocode) + 0.5) / 64) - 2 * floor((v(tocode) + 0.5) / 128))
