* lowindow.sp  conduction window of a mixer switch over an LO period
* ------------------------------------------------------------------------------
.include dut.inc
.include stimulus.inc
.param w_vcm = 0.6 w_d = 0 w_r = 1e12
vwrf WRF 0 {w_vcm}
rwrf WRF RF {w_r}
vwip WIP 0 {w_vcm + w_d}
rwip WIP xdut.bi_p {w_r}
vwin WIN 0 {w_vcm - w_d}
rwin WIN xdut.bi_n {w_r}
vwqp WQP 0 {w_vcm}
rwqp WQP xdut.bq_p {w_r}
vwqn WQN 0 {w_vcm}
rwqn WQN xdut.bq_n {w_r}
.include trim_search.inc
.control
set num_threads=1
let x_f = @vflo[dc]
set x_fs = "$&x_f"

* ------------------------------------------------------------ input V_CM
* every switch off, the holds open
alterparam lo_run = 0
alterparam rf_on = 0
reset
op
let x_vcm = v(xdut.bi_p)
set x_vcms = "$&x_vcm"
echo "w_vcm_v = $&x_vcm"

* ------------------------------------------------------------ holds closed
* RF and the baseband nodes held at V_CM through 1 mohm, BI_P and BI_N offset by
* +-5 mV. The held RF node keeps the node's own capacitance out of every figure below.
alterparam w_vcm = $x_vcms
alterparam w_r = 1m
alterparam w_d = 5m
reset
op
let x_itia = -i(vwip)
set x_itias = "$&x_itia"

* R_sw, phase 0 held on; the TIA's share of the held current taken out
alterparam ip_dc = 1
alterparam qn_dc = 1
reset
op
let x_rsw = 5e-3 / (-i(vwip) - ($x_itias)) - 2e-3
set x_rsws = "$&x_rsw"
echo "w_rsw_ohm = $&x_rsw"

* ------------------------------------------------------------ LO running
* 8 periods, the last 2 on a 2 ps grid, with and without the offset. Their difference
* in the held BI_P current is 5 mV times phase 0's conductance g(t), because LO
* feedthrough and charge injection do not change with the offset.
alterparam lo_run = 1
alterparam ip_dc = 0
alterparam qn_dc = 0
let x_t2 = 8 / $x_fs
let x_t1 = 6 / $x_fs
set x_t2s = "$&x_t2"
set x_t1s = "$&x_t1"
reset
save i(vwip)
tran 2p $x_t2s $x_t1s 2p
linearize i(vwip)
set x_pd = $curplot
alterparam w_d = 0
reset
save i(vwip)
tran 2p $x_t2s $x_t1s 2p
linearize i(vwip)
set x_p0 = $curplot
let x_g = (-{$x_pd}.vwip#branch + {$x_p0}.vwip#branch - ($x_itias)) / 5e-3
let x_gmax = vecmax(x_g)
let x_gc = x_g * (x_g gt 1e-6) + 1e-6 * (x_g le 1e-6)

* ------------------------------------------------------------ duties
* w_duty: the window of R_sw that gives the same mean conductance through 50 ohm,
* hence the same R_th; w_duty_g the same with no source resistance; w_duty_half the
* time above half the peak conductance
let w_duty = (50 + $x_rsws) * mean(1 / (50 + 1 / x_gc))
let w_duty_g = mean(x_g) * $x_rsws
let w_duty_half = mean(x_g gt x_gmax / 2)
let w_rpeak_ohm = 1 / x_gmax
echo "w_rpeak_ohm = $&w_rpeak_ohm"
echo "w_duty = $&w_duty"
echo "w_duty_g = $&w_duty_g"
echo "w_duty_half = $&w_duty_half"
.endc
.end
