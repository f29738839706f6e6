* pudrx power bench: active power, LO running, no RF
* -----------------------------------------------------------------------------
* power.sp  supply currents averaged over 20 LO cycles
* -----------------------------------------------------------------------------
.include dut.inc
.include stimulus.inc
.include trim_search.inc
.control
set num_threads=1
alterparam rf_on = 0

* settling: 0.004 mW from 0.25 us and 100 cycles at tt
alterparam t_settle = 0.15u
reset
let p_f = @vflo[dc]
let p_v = @vvddref[dc]
let p_a = @vtset[dc]
let p_b = p_a + 20 / p_f
let p_m = 1 / (20 * p_f)
set p_vdd = "$&p_v"
set p_t1 = "$&p_a"
set p_t2 = "$&p_b"
set p_tm = "$&p_m"
save i(vdda) i(vddlo) i(v.xdut.vprobe_ti) i(v.xdut.vprobe_tq)
tran 10p $p_t2 0 $p_tm
rusage traniter tranpoints
meas tran p_ia avg i(vdda) from=$p_t1 to=$p_t2
meas tran p_il avg i(vddlo) from=$p_t1 to=$p_t2
meas tran p_iti avg i(v.xdut.vprobe_ti) from=$p_t1 to=$p_t2
meas tran p_itq avg i(v.xdut.vprobe_tq) from=$p_t1 to=$p_t2
let p_active_mw = -$p_vdd * (p_ia + p_il) * 1e3
let ivdda_ma = -p_ia * 1e3
let ivddlo_ma = -p_il * 1e3
let itia_i_ma = p_iti * 1e3
let itia_q_ma = p_itq * 1e3
echo "p_active_mw = $&p_active_mw"
echo "ivdda_ma = $&ivdda_ma"
echo "ivddlo_ma = $&ivddlo_ma"
echo "itia_i_ma = $&itia_i_ma"
echo "itia_q_ma = $&itia_q_ma"
.endc
.end
