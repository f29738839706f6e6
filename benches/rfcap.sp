* rfcap.sp  RF node capacitance of the drawn core at f_lo
* ------------------------------------------------------------------------------
.include dut.inc
.include stimulus.inc
.param c_hold = 1f r_b = 1e12 v_b = 0.6
chold xdut.bi_p 0 {c_hold}
vrfb RFB_DC 0 {v_b}
rrfb RFB_DC RF {r_b}
.include trim_search.inc
.control
set num_threads=1
let x_f = @vflo[dc]
set x_fs = "$&x_f"

* ------------------------------------------------------------ RF at its own V_CM
* With every switch off RF would drift to wherever leakage puts it, so it is held at the
* level phase 0 gives it, through 10 kohm, and the junctions see their working bias.
alterparam lo_run = 0
alterparam rf_on = 0
alterparam ip_dc = 1
alterparam qn_dc = 1
reset
op
let vcm_rf_v = v(rf)
set x_vb = "$&vcm_rf_v"
echo "vcm_rf_v = $&vcm_rf_v"

* ------------------------------------------------------------ every switch off
* the LO as in the dead time between phases; 1 A AC into RF
alterparam ip_dc = 0
alterparam qn_dc = 0
alterparam v_b = $x_vb
alterparam r_b = 10k
alterparam rsw_ac = 1
reset
op
ac lin 1 $x_fs $x_fs
let x_w = 2 * pi * $x_fs
* the bench's source branch (50 ohm, 100 pF), its 0.5 pF pad and the 10 kohm taken out
let x_y = 1 / v(rf) - 1 / (50 - j(1 / (x_w * 100e-12))) - j(x_w * 0.5e-12) - 1e-4
let c_off_ff = imag(x_y) / x_w * 1e15
let g_off_us = real(x_y) * 1e6
echo "c_off_ff = $&c_off_ff"
echo "g_off_us = $&g_off_us"

* ------------------------------------------------------------ phase 0 on
* BI_P at AC ground through 1 uF, so the on switch shows as a conductance
alterparam ip_dc = 1
alterparam qn_dc = 1
alterparam r_b = 1e12
alterparam c_hold = 1u
reset
op
ac lin 1 $x_fs $x_fs
let x_w = 2 * pi * $x_fs
let x_y = 1 / v(rf) - 1 / (50 - j(1 / (x_w * 100e-12))) - j(x_w * 0.5e-12)
let c_on_ff = imag(x_y) / x_w * 1e15
let r_on_ohm = 1 / real(x_y)
echo "c_on_ff = $&c_on_ff"
echo "r_on_ohm = $&r_on_ohm"
.endc
.end
