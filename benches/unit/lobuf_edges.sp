pudrx_lobuf unit bench: gaps, edges, alignment, phase width, LO power and power-down leakage
* The LO buffers drive the real mixer with the top's LO wire loads (30 fF on each of the
* eight switch gates, as in the top netlist). Bench quadrature clocks at f_lo, 0 / VDD,
* 50% duty, linear edges of 75 ps (60 ps 10-90%) as in the common stimulus, phases I_P 0,
* Q_P 90, I_N 180, Q_N 270 deg (each from the start of its rising edge). RF and the four
* baseband nodes sit at V_CM, a parameter the user sets (default 0.68 V, the receiver's
* V_CM at tt; the receiver's own V_CM runs from 0.48 V at sf, 1.98 V, 85 C to 0.89 V at fs,
* 1.62 V, -40 C). The gap at the switches' conduction levels on the whole receiver, at its
* own V_CM and with the drawn core's loads, is the logap bench's (rows lo_gap and
* lo_gap_mismatch); this bench gives the same figures on the schematic mixer for a V_CM
* chosen by hand (its edges and power read 2 to 5 % lower than the receiver's):
*   signoff sim benches/unit/lomix.toml lobuf_edges --corner ff_hot --at vcm=0.52
* Conduction levels, as in logap: one switch finger (native NMOS 10 x 0.5 um; lvt PMOS
* 5 x 0.35 um) with its source on V_CM, held at V_DS = 2 mV by a slow gate loop, carrying
* 4.17 uS per um of width (the 240 um NMOS half then conducts 1 mS, under 1 % of its on
* conductance). Where the PMOS half cannot reach it with its gate at 0 V (lvl_p_v <= 0),
* it never conducts there and its part is left out.
* A second buffer and mixer, PD = 1 and the clocks static (I_P = Q_N = 1, the state that
* would select phase 0), give the power-down leakage from VDDLO. A third buffer, PD = 1
* with the clocks running, shows that every switch stays off in power-down whatever the
* LO does (highest LOk, lowest LOkB).
* Figures, at the switch gates, in the fourth and fifth LO periods:
*   lo_gap_ps      smallest gap between switch k ceasing to conduct (the later of LOk
*                  falling through lvl_n_v and LOkB rising through lvl_p_v) and switch k+1
*                  starting (the earlier of its halves); negative = overlap
*   lo_gap_n_ps, lo_gap_p_ps   its NMOS and PMOS parts
*   gap_mid_ps, gap_mid_max_ps LO(k+1) rising through VDD/2 minus LOk falling through it
*   align_max_ps   worst |LOk - LOkB| at VDD/2 (LOk rising vs LOkB falling, LOk falling vs
*                  LOkB rising); align_on_ps, align_off_ps their means (LOk minus LOkB)
*   edge_*         worst 10-90% rise and fall of LO0..3 and LO0B..3B
*   width_min_pct  narrowest phase: LOk high at VDD/2, over the LO period
*   t_buf_ps       centre of phase 0 at the switch gates minus T/8, after the start of
*                  I_P's rising edge (what the stimulus' parameter t_buf estimates)
*   i_vddlo_ma, p_lo_mw  VDDLO current and power over two LO periods
*   i_pd_ua        power-down leakage from VDDLO (clocks static)
*   pd_lo_max_mv, pd_lob_min_v  power-down with the clocks running
* Run: signoff sim benches/unit/lomix.toml lobuf_edges --corner tt

.include ../../circuits/pudrx_lobuf.spice
.include ../../circuits/pudrx_mixer.spice

.param vcm=0.68 f_lo=433e6 t_lo={1/f_lo} t_edge=75p

* supplies: VDDLO of the running buffer, of the powered-down ones, VDDA (n-wells)
VDDLO vddlo 0 {vdd}
VDDLP vddlp 0 {vdd}
VDDLR vddlr 0 {vdd}
VNW   vnw   0 {vdd}
VCM   cm    0 {vcm}

* bench clocks, as in the common stimulus: linear edges of 75 ps (60 ps 10-90%)
VIP lip 0 PULSE(0 {vdd} 0 {t_edge} {t_edge} {t_lo/2-t_edge} {t_lo})
VQP lqp 0 PULSE(0 {vdd} {t_lo/4} {t_edge} {t_edge} {t_lo/2-t_edge} {t_lo})
VIN lin 0 PULSE(0 {vdd} {t_lo/2} {t_edge} {t_edge} {t_lo/2-t_edge} {t_lo})
VQN lqn 0 PULSE(0 {vdd} {3*t_lo/4} {t_edge} {t_edge} {t_lo/2-t_edge} {t_lo})
VPD pd 0 0

XBUF lip lin lqp lqn pd lo0 lo1 lo2 lo3 lo0b lo1b lo2b lo3b vddlo 0 pudrx_lobuf
XMIX cm cm cm cm cm lo0 lo1 lo2 lo3 lo0b lo1b lo2b lo3b vnw 0 pudrx_mixer
* the top's estimated LO wire loads
CW0  lo0  0 30f
CW1  lo1  0 30f
CW2  lo2  0 30f
CW3  lo3  0 30f
CW0B lo0b 0 30f
CW1B lo1b 0 30f
CW2B lo2b 0 30f
CW3B lo3b 0 30f

* powered-down copy, clocks static
VPDP pdp 0 {vdd}
VHI  shi 0 {vdd}
VLOW slo 0 0
XBUFP shi slo slo shi pdp pl0 pl1 pl2 pl3 pl0b pl1b pl2b pl3b vddlp 0 pudrx_lobuf
XMIXP cm cm cm cm cm pl0 pl1 pl2 pl3 pl0b pl1b pl2b pl3b vnw 0 pudrx_mixer

* powered-down copy, clocks running
XBUFR lip lin lqp lqn pdp pr0 pr1 pr2 pr3 pr0b pr1b pr2b pr3b vddlr 0 pudrx_lobuf
XMIXR cm cm cm cm cm pr0 pr1 pr2 pr3 pr0b pr1b pr2b pr3b vnw 0 pudrx_mixer

* conduction levels (as in the logap bench)
.param lg_gu = 4.1667e-6 lg_vds = 2m
VLGRN lg_rn cm {lg_vds}
ILGN 0 lg_dn {lg_vds * lg_gu * 10}
XLGN lg_dn lg_gn cm 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
GLGN cm lg_gn lg_dn lg_rn 1u
RLGN lg_gn cm 1g
CLGN lg_gn cm 0.1p
VLGRP cm lg_rp {lg_vds}
ILGP lg_dp 0 {lg_vds * lg_gu * 5}
XLGP lg_dp lg_gp cm vnw sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
GLGP cm lg_gp lg_dp lg_rp 1u
RLGP lg_gp cm 1g
CLGP lg_gp cm 0.1p

.control
set num_threads=1
save v(lo0) v(lo1) v(lo2) v(lo3) v(lo0b) v(lo1b) v(lo2b) v(lo3b) v(pr0) v(pr1) v(pr2) v(pr3) v(pr0b) v(pr1b) v(pr2b) v(pr3b) v(lg_gn) v(lg_gp) i(vddlo) i(vddlp)
tran 1p 14n 0 2p
let lg_vd = @vddlo[dc]
let lg_t = 1 / 433e6
let lg_mid = lg_vd / 2
let lg_v1 = 0.1 * lg_vd
let lg_v9 = 0.9 * lg_vd
set lg_mid = "$&lg_mid"
set lg_v1 = "$&lg_v1"
set lg_v9 = "$&lg_v9"
let lg_a = 3 * lg_t
let lg_b = 5 * lg_t
set lg_as = "$&lg_a"
set lg_bs = "$&lg_b"
let lg_ln = 99
let lg_lp = 99
meas tran lg_ln avg v(lg_gn) from=$lg_as to=$lg_bs > /dev/null
meas tran lg_lp avg v(lg_gp) from=$lg_as to=$lg_bs > /dev/null
set lg_ln = "$&lg_ln"
set lg_lp = "$&lg_lp"
let lg_pc = lg_lp gt 0.01
set lg_pc = "$&lg_pc"
let lg_bad = (lg_ln gt 90) + (lg_lp gt 90)
let lg_w0 = 3.125 * lg_t
let lg_t8 = lg_t / 8
set lg_w0 = "$&lg_w0"
let lg_xn = vector(4)
let lg_xp = vector(4)
let lg_gs = vector(4)
let lg_gm = vector(4)
let lg_wd = vector(4)
let lg_al = vector(8)
let lg_er = vector(4)
let lg_ef = vector(4)
let lg_ebr = vector(4)
let lg_ebf = vector(4)
let lg_tb = 0
foreach lg_k 0 1 2 3
  if $lg_k eq 0
    set lg_j = 1
  end
  if $lg_k eq 1
    set lg_j = 2
  end
  if $lg_k eq 2
    set lg_j = 3
  end
  if $lg_k eq 3
    set lg_j = 0
  end
  * transition k -> k+1: LOk falling, LO(k+1) rising (at the NMOS level and at VDD/2)
  let lg_tfn = -1
  meas tran lg_tfn when v(lo{$lg_k})=$lg_ln fall=1 td=$lg_w0 > /dev/null
  let lg_tfm = -1
  meas tran lg_tfm when v(lo{$lg_k})=$lg_mid fall=1 td=$lg_w0 > /dev/null
  let lg_bad = lg_bad + (lg_tfn lt 0) + (lg_tfm lt 0)
  let lg_s = lg_tfm - lg_t8
  set lg_s = "$&lg_s"
  let lg_trn = -1
  meas tran lg_trn when v(lo{$lg_j})=$lg_ln rise=1 td=$lg_s > /dev/null
  let lg_trm = -1
  meas tran lg_trm when v(lo{$lg_j})=$lg_mid rise=1 td=$lg_s > /dev/null
  let lg_brm = -1
  meas tran lg_brm when v(lo{$lg_k}b)=$lg_mid rise=1 td=$lg_s > /dev/null
  let lg_bfm = -1
  meas tran lg_bfm when v(lo{$lg_j}b)=$lg_mid fall=1 td=$lg_s > /dev/null
  let lg_bad = lg_bad + (lg_trn lt 0) + (lg_trm lt 0) + (lg_brm lt 0) + (lg_bfm lt 0)
  let lg_off = lg_tfn
  let lg_on = lg_trn
  if $lg_pc
    let lg_brp = -1
    meas tran lg_brp when v(lo{$lg_k}b)=$lg_lp rise=1 td=$lg_s > /dev/null
    let lg_bfp = -1
    meas tran lg_bfp when v(lo{$lg_j}b)=$lg_lp fall=1 td=$lg_s > /dev/null
    let lg_bad = lg_bad + (lg_brp lt 0) + (lg_bfp lt 0)
    let lg_xp[$lg_k] = lg_bfp - lg_brp
    let lg_off = max(lg_tfn, lg_brp)
    let lg_on = min(lg_trn, lg_bfp)
  end
  let lg_xn[$lg_k] = lg_trn - lg_tfn
  let lg_gs[$lg_k] = lg_on - lg_off
  let lg_gm[$lg_k] = lg_trm - lg_tfm
  let lg_al[$lg_k] = lg_trm - lg_bfm
  let lg_al[$lg_k + 4] = lg_tfm - lg_brm
  * phase k+1's width at VDD/2
  let lg_fw = -1
  meas tran lg_fw when v(lo{$lg_j})=$lg_mid fall=1 td=$&lg_trm > /dev/null
  let lg_bad = lg_bad + (lg_fw lt 0)
  let lg_wd[$lg_j] = lg_fw - lg_trm
  if $lg_j eq 0
    let lg_tc = (lg_fw + lg_trm) / 2 - lg_t8
    let lg_tb = lg_tc - lg_t * floor(lg_tc / lg_t + 0.3)
  end
  * 10-90% edges: LO(k+1) rising, LOk falling, LO(k+1)B falling, LOkB rising
  let lg_e1 = -1
  let lg_e2 = -1
  meas tran lg_e1 when v(lo{$lg_j})=$lg_v1 rise=1 td=$lg_s > /dev/null
  meas tran lg_e2 when v(lo{$lg_j})=$lg_v9 rise=1 td=$lg_s > /dev/null
  let lg_bad = lg_bad + (lg_e1 lt 0) + (lg_e2 lt 0)
  let lg_er[$lg_j] = lg_e2 - lg_e1
  let lg_e1 = -1
  let lg_e2 = -1
  meas tran lg_e1 when v(lo{$lg_k})=$lg_v9 fall=1 td=$lg_s > /dev/null
  meas tran lg_e2 when v(lo{$lg_k})=$lg_v1 fall=1 td=$lg_s > /dev/null
  let lg_bad = lg_bad + (lg_e1 lt 0) + (lg_e2 lt 0)
  let lg_ef[$lg_k] = lg_e2 - lg_e1
  let lg_e1 = -1
  let lg_e2 = -1
  meas tran lg_e1 when v(lo{$lg_j}b)=$lg_v9 fall=1 td=$lg_s > /dev/null
  meas tran lg_e2 when v(lo{$lg_j}b)=$lg_v1 fall=1 td=$lg_s > /dev/null
  let lg_bad = lg_bad + (lg_e1 lt 0) + (lg_e2 lt 0)
  let lg_ebf[$lg_j] = lg_e2 - lg_e1
  let lg_e1 = -1
  let lg_e2 = -1
  meas tran lg_e1 when v(lo{$lg_k}b)=$lg_v1 rise=1 td=$lg_s > /dev/null
  meas tran lg_e2 when v(lo{$lg_k}b)=$lg_v9 rise=1 td=$lg_s > /dev/null
  let lg_bad = lg_bad + (lg_e1 lt 0) + (lg_e2 lt 0)
  let lg_ebr[$lg_k] = lg_e2 - lg_e1
end

* VDDLO current and power over two LO periods; power-down leakage over the last ns
let lg_il = 1
meas tran lg_il avg i(vddlo) from=$lg_as to=$lg_bs > /dev/null
let lg_ip = 1
meas tran lg_ip avg i(vddlp) from=13n to=14n > /dev/null
let lg_bad = lg_bad + (lg_il gt 0) + (lg_ip gt 0)
let i_vddlo_ma = -1e3 * lg_il
let p_lo_mw = i_vddlo_ma * lg_vd
let i_pd_ua = -1e6 * lg_ip

let lo_gap_ps = vecmin(lg_gs) * 1e12
let lo_gap_n_ps = vecmin(lg_xn) * 1e12
let gap_mid_ps = vecmin(lg_gm) * 1e12
let gap_mid_max_ps = vecmax(lg_gm) * 1e12
let align_max_ps = vecmax(abs(lg_al)) * 1e12
let align_on_ps = (lg_al[0] + lg_al[1] + lg_al[2] + lg_al[3]) / 4 * 1e12
let align_off_ps = (lg_al[4] + lg_al[5] + lg_al[6] + lg_al[7]) / 4 * 1e12
let edge_lo_rise_ps = vecmax(lg_er) * 1e12
let edge_lo_fall_ps = vecmax(lg_ef) * 1e12
let edge_lob_rise_ps = vecmax(lg_ebr) * 1e12
let edge_lob_fall_ps = vecmax(lg_ebf) * 1e12
let edge_max_ps = max(max(edge_lo_rise_ps, edge_lo_fall_ps), max(edge_lob_rise_ps, edge_lob_fall_ps))
let width_min_pct = vecmin(lg_wd) / lg_t * 100
let t_buf_ps = lg_tb * 1e12
let vcm_v = @vcm[dc]
let lvl_n_v = lg_ln
let lvl_p_v = lg_lp
let p_conducts = lg_pc

* power-down with the clocks running: the switch gates stay at their off rails
let prmax = max(max(max(v(pr0), v(pr1)), v(pr2)), v(pr3))
let prbmin = min(min(min(v(pr0b), v(pr1b)), v(pr2b)), v(pr3b))
let pd_lo_max_mv = 1e3 * vecmax(prmax)
let pd_lob_min_v = vecmin(prbmin)

if lg_bad gt 0
  echo "lobuf_edges: $&lg_bad measures failed; no figures printed"
else
  echo "vcm_v = $&vcm_v"
  echo "lvl_n_v = $&lvl_n_v"
  echo "lvl_p_v = $&lvl_p_v"
  echo "p_conducts = $&p_conducts"
  echo "lo_gap_ps = $&lo_gap_ps"
  echo "lo_gap_n_ps = $&lo_gap_n_ps"
  if $lg_pc
    let lo_gap_p_ps = vecmin(lg_xp) * 1e12
    echo "lo_gap_p_ps = $&lo_gap_p_ps"
  end
  echo "gap_mid_ps = $&gap_mid_ps"
  echo "gap_mid_max_ps = $&gap_mid_max_ps"
  echo "align_max_ps = $&align_max_ps"
  echo "align_on_ps = $&align_on_ps"
  echo "align_off_ps = $&align_off_ps"
  echo "edge_lo_rise_ps = $&edge_lo_rise_ps"
  echo "edge_lo_fall_ps = $&edge_lo_fall_ps"
  echo "edge_lob_rise_ps = $&edge_lob_rise_ps"
  echo "edge_lob_fall_ps = $&edge_lob_fall_ps"
  echo "edge_max_ps = $&edge_max_ps"
  echo "width_min_pct = $&width_min_pct"
  echo "t_buf_ps = $&t_buf_ps"
  echo "i_vddlo_ma = $&i_vddlo_ma"
  echo "p_lo_mw = $&p_lo_mw"
  echo "i_pd_ua = $&i_pd_ua"
  echo "pd_lo_max_mv = $&pd_lo_max_mv"
  echo "pd_lob_min_v = $&pd_lob_min_v"
end
.endc

.end
