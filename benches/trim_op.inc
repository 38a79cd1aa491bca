* an operating point in calibration at the pins set, and the figures the search reads from it
op
let point_error = v({$ctrl}.rop) - v({$ctrl}.ron)
let point_calout = v(calout)
destroy all
