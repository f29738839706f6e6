* pudrx I TIA under a baseband blocker, fed as the model feeds it
* The receiver with the LO held (every switch off) and the tone off; each I input is fed
* from the mixer's baseband Thevenin equivalent as the real-number model has it: V_th
* through R_th (th_kv and th_rth, the model's K_V and R_th: ff_hot's unless set with --at
* from model/params/CORNER.txt), the tone as
* +-K_V V_s at DC and the blocker as K_V V_b at 21.65 MHz, in anti-phase on the two
* inputs; the sources' middle floats behind 100 pF, as the mixer's DC-blocked RF port.
* Gain at DC from the two tone polarities, without and with the blocker, over 20 blocker
* periods after 1.5 us. hold_vt = 1 holds the rail VDDT at its operating point (1 F).
* Inner nets carry their extraction names (xtiai_vddt), so this runs on the extracted core.
.include dut.inc
.include stimulus.inc
.include trim_search.inc
.param th_kv = 0.884 th_rth = 241.7 th_ton = 1 th_bon = 0 hold_vt = 0
.param th_vs = {sqrt(400 * pow(10, (-40 - 30) / 10))}
.param th_vb = {th_bon * sqrt(400 * pow(10, (p_blk_dbm - 30) / 10))}
vthp TP TM DC {th_ton * th_kv * th_vs} SIN({th_ton * th_kv * th_vs} {th_kv * th_vb} 21.65e6 0 0 0)
vthn TN TM DC {-th_ton * th_kv * th_vs} SIN({-th_ton * th_kv * th_vs} {th_kv * th_vb} 21.65e6 0 0 180)
cthm TM 0 100p
rthm TM 0 1g
rthp TP xdut.bi_p {th_rth}
rthn TN xdut.bi_n {th_rth}
chvt xdut.xcore.xtiai_vddt 0 {hold_vt + 1e-18}
* carrier: the tone's Thevenin amplitude
vqth QTH 0 {th_kv * th_vs}
.options klu
.control
set num_threads=1
alterparam lo_run = 0
alterparam rf_on = 0
let q_t1 = 1.5e-6
let q_t2 = q_t1 + 20 / 21.65e6
set q_t1 = "$&q_t1"
set q_t2 = "$&q_t2"
save v(bbi_p) v(bbi_n) v(xdut.bi_p) v(xdut.bi_n) v(xdut.xcore.xtiai_vddt)
foreach q_b 0 1
  alterparam th_bon = $q_b
  foreach q_s 1 2
    let q_sg = 3 - 2 * $q_s
    alterparam th_ton = $&q_sg
    reset
    tran 0.2n $q_t2 0 1n
    let q_d = v(bbi_p) - v(bbi_n)
    let q_c = (v(bbi_p) + v(bbi_n)) / 2
    let q_x = v(xdut.bi_p) - v(xdut.bi_n)
    meas tran q_avg avg q_d from=$q_t1 to=$q_t2
    meas tran q_cm avg q_c from=$q_t1 to=$q_t2
    meas tran q_vt avg v(xdut.xcore.xtiai_vddt) from=$q_t1 to=$q_t2
    meas tran q_ymax max v(bbi_p) from=$q_t1 to=$q_t2
    meas tran q_ymin min v(bbi_p) from=$q_t1 to=$q_t2
    meas tran q_xmax max q_x from=$q_t1 to=$q_t2
    meas tran q_xmin min q_x from=$q_t1 to=$q_t2
    set q_avg_{$q_b}_{$q_s} = "$&q_avg"
    set q_cm_{$q_b}_{$q_s} = "$&q_cm"
    set q_vt_{$q_b}_{$q_s} = "$&q_vt"
    set q_ymax_{$q_b} = "$&q_ymax"
    set q_ymin_{$q_b} = "$&q_ymin"
    set q_xmax_{$q_b} = "$&q_xmax"
    set q_xmin_{$q_b} = "$&q_xmin"
  end
end
let g0 = ($q_avg_0_1 - $q_avg_0_2) / 2
let g1 = ($q_avg_1_1 - $q_avg_1_2) / 2
let gain_drop_db = 20 * log10(g0 / g1)
let q_vth = @vqth[dc]
let gain_ref_db = 20 * log10(abs(g0) / (2 * q_vth))
let d_vddt_mv = ($q_vt_1_1 - $q_vt_0_1) * 1e3
let d_cm_out_mv = ($q_cm_1_1 - $q_cm_0_1) * 1e3
let outp_max_v = $q_ymax_1
let outp_min_v = $q_ymin_1
let xdiff_pk_mv = ($q_xmax_1 - $q_xmin_1) * 500
echo "gain_drop_db = $&gain_drop_db"
echo "dc_gain_db = $&gain_ref_db"
echo "d_vddt_mv = $&d_vddt_mv"
echo "d_cm_out_mv = $&d_cm_out_mv"
echo "outp_max_v = $&outp_max_v"
echo "outp_min_v = $&outp_min_v"
echo "xdiff_pk_mv = $&xdiff_pk_mv"
.endc
.end
