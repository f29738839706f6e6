* pudrx LO gap bench: non-overlap of the LO phases where the switches conduct (rows lo_gap,
* lo_gap_mismatch; the LO non-overlap)
* The whole receiver at the trimmed code, LO running at f_lo, no RF, the top's LO wire loads
* in place. The transient starts from the operating point (V_CM is set there) and runs 5 LO
* periods; the fourth and fifth hold the measured transitions.
*
* Conduction levels, from the circuit itself at this corner and sample:
*   lvl_n_v  the gate voltage at which one finger of a native NMOS switch half (a copy of
*            the mixer's nfet_03v3_nvt finger, 10 um x 0.5 um, body on VSS) conducts
*            4.17 uS per um of width with its source on V_CM and V_DS = 2 mV: the 240 um
*            half then conducts 1 mS (1 kohm against its 8 ohm on resistance, under 1 % of
*            its on conductance). A slow loop (transconductor into the gate's 0.1 pF, DC
*            gain 1000) holds the copy's drain 2 mV above its source by moving its gate;
*            it settles in the operating point and holds through the short transient.
*            The native device's threshold is negative at these source voltages, so a
*            diode-connected copy would sit in triode at V_GS near 0 and give V_CM, above
*            the real onset (0.13 V above it at tt, 0.27 V at ff_hot).
*   lvl_p_v  the same for one finger of the lvt PMOS half (pfet_01v8_lvt, 5 um x 0.35 um,
*            n-well on VDDA), drain 2 mV below its source: V_CM minus its V_SG at
*            4.17 uS/um (the 50 um half then conducts 0.21 mS). Where the PMOS half cannot
*            reach that conductance even with its gate at 0 V (lvl_p_v at or below 0), it
*            never conducts at this level, and its part is left out (p_conducts = 0).
*   vcm_v    V_CM: the mean of the four baseband nodes, followed by a VCVS (it feeds the
*            copies' sources).
* Figures, over the four transitions (phase k ends, phase k+1 starts; 3 -> 0 included):
*   lo_gap_ps    smallest gap between switch k ceasing to conduct (the later of LOk falling
*                through lvl_n_v and LOkB rising through lvl_p_v) and switch k+1 starting
*                (the earlier of LO(k+1) rising through lvl_n_v and LO(k+1)B falling through
*                lvl_p_v); negative = overlap
*   lo_gap_n_ps  its NMOS part: LO(k+1) rising through lvl_n_v minus LOk falling through it
*   lo_gap_p_ps  its PMOS part: LO(k+1)B falling through lvl_p_v minus LOkB rising through it
*   lo_gap_mid_ps  the NMOS gap at VDD/2 (the window the architecture sizes, 20 to 40 ps)
*   lo_width_mid_pct  narrowest phase: LOk high at VDD/2, over the LO period
*   edge_max_ps  worst 10-90 % edge at the eight switch gates
*   align_max_ps worst misalignment of LOk and LOkB at VDD/2 (LOk rising vs LOkB falling,
*                LOk falling vs LOkB rising)
*   t_buf_ps     centre of phase 0 at the switch gates, minus T/8, after the start of the
*                period (t = n T): the buffers' delay that the stimulus' parameter t_buf
*                estimates
* A measure that finds no crossing is reported and leaves lo_gap_ps unprinted (the row
* then fails): each is preset to -1 and checked, so no old value can stand.
* Run: signoff sim signoff/pudrx.toml logap --corner tt
.include dut.inc
.include stimulus.inc
.include trim_search.inc

* V_CM copy: the mean of the four baseband nodes
blg_cm lg_cmx 0 V = (v(xdut.bi_p) + v(xdut.bi_n) + v(xdut.bq_p) + v(xdut.bq_n)) / 4
elg_cm lg_cm 0 lg_cmx 0 1
.param lg_gu = 4.1667e-6 lg_vds = 2m
* NMOS level: one native switch finger; drain held lg_vds above the source by its gate
vlg_rn lg_rn lg_cm {lg_vds}
ilg_n 0 lg_dn {lg_vds * lg_gu * 10}
xlg_n lg_dn lg_gn lg_cm 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
glg_n lg_cm lg_gn lg_dn lg_rn 1u
rlg_n lg_gn lg_cm 1g
clg_n lg_gn lg_cm 0.1p
* PMOS level: one lvt switch finger, n-well on VDDA; drain held lg_vds below the source
vlg_rp lg_cm lg_rp {lg_vds}
ilg_p lg_dp 0 {lg_vds * lg_gu * 5}
xlg_p lg_dp lg_gp lg_cm VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
glg_p lg_cm lg_gp lg_dp lg_rp 1u
rlg_p lg_gp lg_cm 1g
clg_p lg_gp lg_cm 0.1p

.control
set num_threads=1
let lg_f = @vflo[dc]
let lg_vd = @vvddref[dc]
let lg_t = 1 / lg_f
let lg_stop = 5 * lg_t
let lg_tmax = 2e-12
set lg_stops = "$&lg_stop"
set lg_tmaxs = "$&lg_tmax"
alterparam rf_on = 0
reset
save v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(xdut.lo0b) v(xdut.lo1b) v(xdut.lo2b) v(xdut.lo3b) v(lg_cm) v(lg_gn) v(lg_gp)
tran 1p $lg_stops 0 $lg_tmaxs
rusage traniter tranpoints
* the vectors above stay in the plot before the transient
let lg_f = @vflo[dc]
let lg_vd = @vvddref[dc]
let lg_t = 1 / lg_f

* levels over the last two periods
let lg_a = 3 * lg_t
set lg_as = "$&lg_a"
let lg_vcm = 99
let lg_ln = 99
let lg_lp = 99
meas tran lg_vcm avg v(lg_cm) from=$lg_as to=$lg_stops > /dev/null
meas tran lg_ln avg v(lg_gn) from=$lg_as to=$lg_stops > /dev/null
meas tran lg_lp avg v(lg_gp) from=$lg_as to=$lg_stops > /dev/null
let lg_mid = lg_vd / 2
let lg_v1 = 0.1 * lg_vd
let lg_v9 = 0.9 * lg_vd
set lg_ln = "$&lg_ln"
set lg_lp = "$&lg_lp"
set lg_mid = "$&lg_mid"
set lg_v1 = "$&lg_v1"
set lg_v9 = "$&lg_v9"
* the PMOS half conducts at its level only if that level lies above its gate's low rail
let lg_pc = lg_lp gt 0.01
set lg_pc = "$&lg_pc"

* transitions k -> k+1: first fall of LOk after 3 1/8 periods; the rise of LO(k+1) is
* looked for from T/8 before that fall on, so an overlap is found as well as a gap
let lg_bad = (lg_vcm gt 90) + (lg_ln gt 90) + (lg_lp gt 90)
let lg_w0 = 3.125 * lg_t
let lg_t8 = lg_t / 8
set lg_w0 = "$&lg_w0"
let lg_xn = vector(4)
let lg_xp = vector(4)
let lg_gs = vector(4)
let lg_gm = vector(4)
let lg_wd = vector(4)
let lg_al = vector(8)
let lg_ed = vector(16)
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
  * LOk falling and LOkB rising at the NMOS level, at VDD/2
  let lg_tfn = -1
  meas tran lg_tfn when v(xdut.lo{$lg_k})=$lg_ln fall=1 td=$lg_w0 > /dev/null
  let lg_tfm = -1
  meas tran lg_tfm when v(xdut.lo{$lg_k})=$lg_mid fall=1 td=$lg_w0 > /dev/null
  let lg_bad = lg_bad + (lg_tfn lt 0) + (lg_tfm lt 0)
  let lg_s = lg_tfm - lg_t8
  set lg_s = "$&lg_s"
  let lg_trn = -1
  meas tran lg_trn when v(xdut.lo{$lg_j})=$lg_ln rise=1 td=$lg_s > /dev/null
  let lg_trm = -1
  meas tran lg_trm when v(xdut.lo{$lg_j})=$lg_mid rise=1 td=$lg_s > /dev/null
  * LOkB rising (switch k's PMOS off), LO(k+1)B falling (switch k+1's PMOS on), at VDD/2
  let lg_brm = -1
  meas tran lg_brm when v(xdut.lo{$lg_k}b)=$lg_mid rise=1 td=$lg_s > /dev/null
  let lg_bfm = -1
  meas tran lg_bfm when v(xdut.lo{$lg_j}b)=$lg_mid fall=1 td=$lg_s > /dev/null
  let lg_bad = lg_bad + (lg_trn lt 0) + (lg_trm lt 0) + (lg_brm lt 0) + (lg_bfm lt 0)
  * switch k off: the later of its halves; switch k+1 on: the earlier
  let lg_off = lg_tfn
  let lg_on = lg_trn
  if $lg_pc
    let lg_brp = -1
    meas tran lg_brp when v(xdut.lo{$lg_k}b)=$lg_lp rise=1 td=$lg_s > /dev/null
    let lg_bfp = -1
    meas tran lg_bfp when v(xdut.lo{$lg_j}b)=$lg_lp fall=1 td=$lg_s > /dev/null
    let lg_bad = lg_bad + (lg_brp lt 0) + (lg_bfp lt 0)
    let lg_xp[$lg_k] = lg_bfp - lg_brp
    let lg_off = max(lg_tfn, lg_brp)
    let lg_on = min(lg_trn, lg_bfp)
  end
  let lg_xn[$lg_k] = lg_trn - lg_tfn
  let lg_gs[$lg_k] = lg_on - lg_off
  let lg_gm[$lg_k] = lg_trm - lg_tfm
  * alignment of phase k+1's on edges and phase k's off edges
  let lg_al[$lg_k] = lg_trm - lg_bfm
  let lg_al[$lg_k + 4] = lg_tfm - lg_brm
  * phase k+1's width at VDD/2: from its rise to its next fall
  let lg_fw = -1
  meas tran lg_fw when v(xdut.lo{$lg_j})=$lg_mid fall=1 td=$&lg_trm > /dev/null
  let lg_bad = lg_bad + (lg_fw lt 0)
  let lg_wd[$lg_j] = lg_fw - lg_trm
  if $lg_j eq 0
    let lg_tc = (lg_fw + lg_trm) / 2 - lg_t8
    let lg_tb = lg_tc - lg_t * floor(lg_tc / lg_t + 0.3)
  end
  * 10-90 % edges: LO(k+1) rising, LOk falling, LO(k+1)B falling, LOkB rising
  let lg_e1 = -1
  let lg_e2 = -1
  meas tran lg_e1 when v(xdut.lo{$lg_j})=$lg_v1 rise=1 td=$lg_s > /dev/null
  meas tran lg_e2 when v(xdut.lo{$lg_j})=$lg_v9 rise=1 td=$lg_s > /dev/null
  let lg_bad = lg_bad + (lg_e1 lt 0) + (lg_e2 lt 0)
  let lg_ed[4 * $lg_k] = lg_e2 - lg_e1
  let lg_e1 = -1
  let lg_e2 = -1
  meas tran lg_e1 when v(xdut.lo{$lg_k})=$lg_v9 fall=1 td=$lg_s > /dev/null
  meas tran lg_e2 when v(xdut.lo{$lg_k})=$lg_v1 fall=1 td=$lg_s > /dev/null
  let lg_bad = lg_bad + (lg_e1 lt 0) + (lg_e2 lt 0)
  let lg_ed[4 * $lg_k + 1] = lg_e2 - lg_e1
  let lg_e1 = -1
  let lg_e2 = -1
  meas tran lg_e1 when v(xdut.lo{$lg_j}b)=$lg_v9 fall=1 td=$lg_s > /dev/null
  meas tran lg_e2 when v(xdut.lo{$lg_j}b)=$lg_v1 fall=1 td=$lg_s > /dev/null
  let lg_bad = lg_bad + (lg_e1 lt 0) + (lg_e2 lt 0)
  let lg_ed[4 * $lg_k + 2] = lg_e2 - lg_e1
  let lg_e1 = -1
  let lg_e2 = -1
  meas tran lg_e1 when v(xdut.lo{$lg_k}b)=$lg_v1 rise=1 td=$lg_s > /dev/null
  meas tran lg_e2 when v(xdut.lo{$lg_k}b)=$lg_v9 rise=1 td=$lg_s > /dev/null
  let lg_bad = lg_bad + (lg_e1 lt 0) + (lg_e2 lt 0)
  let lg_ed[4 * $lg_k + 3] = lg_e2 - lg_e1
end

let lo_gap_n_ps = vecmin(lg_xn) * 1e12
let lo_gap_mid_ps = vecmin(lg_gm) * 1e12
let lo_gap_mid_max_ps = vecmax(lg_gm) * 1e12
let lo_width_mid_pct = vecmin(lg_wd) / lg_t * 100
let edge_max_ps = vecmax(lg_ed) * 1e12
let align_max_ps = vecmax(abs(lg_al)) * 1e12
let lo_gap_sw_ps = vecmin(lg_gs) * 1e12
let lvl_n_v = lg_ln
let lvl_p_v = lg_lp
let vcm_v = lg_vcm
let p_conducts = lg_pc
let t_buf_ps = lg_tb * 1e12
if lg_bad gt 0
  echo "logap: $&lg_bad measures found no crossing; lo_gap_ps not printed"
else
  echo "lo_gap_ps = $&lo_gap_sw_ps"
end
echo "lo_gap_n_ps = $&lo_gap_n_ps"
if $lg_pc
  let lo_gap_p_ps = vecmin(lg_xp) * 1e12
  echo "lo_gap_p_ps = $&lo_gap_p_ps"
end
echo "p_conducts = $&p_conducts"
echo "lo_gap_mid_ps = $&lo_gap_mid_ps"
echo "lo_gap_mid_max_ps = $&lo_gap_mid_max_ps"
echo "lo_width_mid_pct = $&lo_width_mid_pct"
echo "lvl_n_v = $&lvl_n_v"
echo "lvl_p_v = $&lvl_p_v"
echo "vcm_v = $&vcm_v"
echo "edge_max_ps = $&edge_max_ps"
echo "align_max_ps = $&align_max_ps"
echo "t_buf_ps = $&t_buf_ps"
.endc
.end
