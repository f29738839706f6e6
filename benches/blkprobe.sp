* pudrx blocker probe: the I TIA's rail, output CM and currents under a blocker
* The -40 dBm tone at 0 deg runs alone until t_on, then the blocker at blk_dbm joins it;
* the window before t_on and the one after it (blocker settled) give each figure's shift.
* Inner nets and devices carry their names in the drawn core's extraction (xtiai_vddt,
* xtiai_xhp_g; the inverter PMOS of the P half is xm3 and of the N half xm1), so this runs
* on the extracted core only.
.include dut.inc
.include stimulus.inc
.include trim_search.inc
.param t_on = 0.3u t_bset = 0.25u
* carriers: blocker EMF amplitude, blocker start, settling after it
vpbk PBK 0 {sqrt(400 * pow(10, (p_blk_dbm - 30) / 10))}
vpon PON 0 {t_on}
vpst PST 0 {t_bset}
.options klu
.control
set num_threads=1

* ---------------------------------------------------------------- windows
let p_f = @vflo[dc]
let p_vb = @vpbk[dc]
let p_fb = p_f + 21.65e6
let p_on = @vpon[dc]
let p_a1 = p_on - 100 / p_f
let p_b1 = p_on
let p_a2 = p_on + @vpst[dc]
let p_b2 = p_a2 + 100 / p_f
let p_m = 1 / (20 * p_f)
set p_a1 = "$&p_a1"
set p_b1 = "$&p_b1"
set p_a2 = "$&p_a2"
set p_b2 = "$&p_b2"
set p_tm = "$&p_m"
echo "blk_emf_v = $&p_vb"

* ---------------------------------------------------------------- run
alterparam rf_ph = 0
alterparam blk_on = 0
reset
alter @vblk[sin] = [ 0 $&p_vb $&p_fb $&p_on 0 0 ]
save v(bbi_p) v(bbi_n) v(xdut.bi_p) v(xdut.bi_n) v(xdut.xcore.xtiai_vddt)
+ v(xdut.xcore.xtiai_xhp_g) v(xdut.xcore.xtiai_xhn_g) v(xdut.xcore.xtiai_vcmt)
+ v(xdut.xcore.xtiai_cms) v(xdut.xcore.xtiai_xcm_tp) i(v.xdut.vprobe_ti)
+ @m.xdut.xcore.xm3.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xcore.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
tran 10p $p_b2 0 $p_tm

* ---------------------------------------------------------------- figures
let p_cmo = (v(bbi_p) + v(bbi_n)) / 2
let p_cmi = (v(xdut.bi_p) + v(xdut.bi_n)) / 2
let p_dif = v(bbi_p) - v(bbi_n)
let p_dxi = v(xdut.bi_p) - v(xdut.bi_n)
let p_vt = v(xdut.xcore.xtiai_vddt)
let p_ip = @m.xdut.xcore.xm3.msky130_fd_pr__pfet_01v8_lvt[id]
let p_in = @m.xdut.xcore.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
let p_isum = p_ip + p_in
let p_itia = i(v.xdut.vprobe_ti)
let p_cmg = (v(xdut.xcore.xtiai_xhp_g) + v(xdut.xcore.xtiai_xhn_g)) / 2
foreach p_w 1 2
  if $p_w eq 1
    set p_a = $p_a1
    set p_b = $p_b1
  else
    set p_a = $p_a2
    set p_b = $p_b2
  end
  meas tran vddt_v_$p_w avg p_vt from=$p_a to=$p_b
  meas tran vddt_min_v_$p_w min p_vt from=$p_a to=$p_b
  meas tran cm_out_v_$p_w avg p_cmo from=$p_a to=$p_b
  meas tran cm_in_v_$p_w avg p_cmi from=$p_a to=$p_b
  meas tran cm_gate_v_$p_w avg p_cmg from=$p_a to=$p_b
  meas tran vcmt_v_$p_w avg v(xdut.xcore.xtiai_vcmt) from=$p_a to=$p_b
  meas tran cms_v_$p_w avg v(xdut.xcore.xtiai_cms) from=$p_a to=$p_b
  meas tran dif_v_$p_w avg p_dif from=$p_a to=$p_b
  meas tran ip_ma_$p_w avg p_ip from=$p_a to=$p_b
  meas tran in_ma_$p_w avg p_in from=$p_a to=$p_b
  meas tran isum_ma_$p_w avg p_isum from=$p_a to=$p_b
  meas tran ip_max_$p_w max p_ip from=$p_a to=$p_b
  meas tran ip_min_$p_w min p_ip from=$p_a to=$p_b
  meas tran itia_ma_$p_w avg p_itia from=$p_a to=$p_b
  meas tran op_max_v_$p_w max v(bbi_p) from=$p_a to=$p_b
  meas tran op_min_v_$p_w min v(bbi_p) from=$p_a to=$p_b
  meas tran on_max_v_$p_w max v(bbi_n) from=$p_a to=$p_b
  meas tran on_min_v_$p_w min v(bbi_n) from=$p_a to=$p_b
  meas tran xi_max_v_$p_w max p_dxi from=$p_a to=$p_b
  meas tran xi_min_v_$p_w min p_dxi from=$p_a to=$p_b
end
let dif_mv_1 = dif_v_1 * 1e3
let dif_mv_2 = dif_v_2 * 1e3
let d_vddt_mv = (vddt_v_2 - vddt_v_1) * 1e3
let d_cm_out_mv = (cm_out_v_2 - cm_out_v_1) * 1e3
let d_cm_in_mv = (cm_in_v_2 - cm_in_v_1) * 1e3
let d_cm_gate_mv = (cm_gate_v_2 - cm_gate_v_1) * 1e3
let d_vcmt_mv = (vcmt_v_2 - vcmt_v_1) * 1e3
let room_up_mv_1 = (vddt_v_1 - max(op_max_v_1, on_max_v_1)) * 1e3
let room_up_mv_2 = (vddt_min_v_2 - max(op_max_v_2, on_max_v_2)) * 1e3
let room_dn_mv_2 = min(op_min_v_2, on_min_v_2) * 1e3
let swing_pk_mv = (op_max_v_2 - op_min_v_2) * 500
let in_swing_pk_mv = (xi_max_v_2 - xi_min_v_2) * 250
let ihalf_ma_1 = ip_ma_1 * 1e3
let ihalf_ma_2 = ip_ma_2 * 1e3
let ihalf_n_ma_2 = in_ma_2 * 1e3
let ihalf_pk_ma = (ip_max_2 - ip_min_2) * 500
let isum_ma_1 = isum_ma_1 * 1e3
let isum_ma_2 = isum_ma_2 * 1e3
let itia_ma_1 = itia_ma_1 * 1e3
let itia_ma_2 = itia_ma_2 * 1e3
let gain_ratio_db = 20 * log10(abs(dif_v_2 / dif_v_1))
foreach p_n vddt_v_1 vddt_v_2 d_vddt_mv cm_out_v_1 cm_out_v_2 d_cm_out_mv cm_in_v_1 d_cm_in_mv cm_gate_v_1 d_cm_gate_mv vcmt_v_1 d_vcmt_mv cms_v_1 cms_v_2 dif_mv_1 dif_mv_2 gain_ratio_db room_up_mv_1 room_up_mv_2 room_dn_mv_2 swing_pk_mv in_swing_pk_mv ihalf_ma_1 ihalf_ma_2 ihalf_n_ma_2 ihalf_pk_ma isum_ma_1 isum_ma_2 itia_ma_1 itia_ma_2
  print $p_n
end
wrdata blkprobe.txt p_vt p_cmo p_cmi p_dif p_dxi p_ip p_in p_cmg
.endc
.end
