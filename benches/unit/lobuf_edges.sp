pudrx_lobuf unit bench: phases, gaps, edges, duty, LO power and power-down leakage
* The LO buffers drive the real mixer. Bench quadrature clocks at f_lo,
* 0 / VDD, 50% duty, 60 ps 10-90% edges (75 ps 0-100%), phases I_P 0, Q_P 90,
* I_N 180, Q_N 270 deg. RF and the four baseband nodes sit at the corner's V_CM
* (tt 0.58, ss_cold 0.77, ss_hot 0.57, ff_hot 0.40 V), so the switch gates
* load the buffers as in the receiver.
* A second buffer and mixer, PD = 1 and the clocks static (I_P = Q_N = 1, the
* state that would select phase 0), give the power-down leakage from VDDLO.
* A third buffer, PD = 1 with the clocks running, shows that every switch stays
* off in power-down whatever the LO does (highest LOk, lowest LOkB).
* All times at the switch gates, in the fourth and fifth LO periods (after start):
*   gap_*     LO(k+1) rising through VDD/2 minus LO(k) falling through VDD/2
*   gapsw_*   the same at V_CM + 0.1 V, where the native NMOS switches conduct
*   align_*   LOk rising vs LOkB falling, LOk falling vs LOkB rising (VDD/2)
*   edge_*    10-90% rise and fall times of LO0..3 and LO0B..3B
*   duty_*    high time of LOk at VDD/2 over the LO period
* Run: signoff sim signoff/unit_lomix.toml lobuf_edges --corner tt

.include ../../circuits/pudrx_lobuf.spice
.include ../../circuits/pudrx_mixer.spice

.param f_lo=433e6 tper={1/f_lo} t0=0.2n tr0=75p

* supplies: VDDLO of the running buffer, of the powered-down ones, VDDA (n-wells)
VDDLO vddlo 0 {vdd}
VDDLP vddlp 0 {vdd}
VDDLR vddlr 0 {vdd}
VNW   vnw   0 {vdd}

* the corner's V_CM, told by supply and temperature
BCM cm 0 V = {vdd} < 1.7 ? (temper < 0 ? 0.77 : 0.57) : ({vdd} > 1.9 ? 0.40 : 0.58)

* bench clocks: high time at 50% = tper/2
VIP lip 0 pulse(0 {vdd} {t0}          {tr0} {tr0} {tper/2-tr0} {tper})
VQP lqp 0 pulse(0 {vdd} {t0+tper/4}   {tr0} {tr0} {tper/2-tr0} {tper})
VIN lin 0 pulse(0 {vdd} {t0+tper/2}   {tr0} {tr0} {tper/2-tr0} {tper})
VQN lqn 0 pulse(0 {vdd} {t0+3*tper/4} {tr0} {tr0} {tper/2-tr0} {tper})
VPD pd 0 0

XBUF lip lin lqp lqn pd lo0 lo1 lo2 lo3 lo0b lo1b lo2b lo3b vddlo 0 pudrx_lobuf
XMIX cm cm cm cm cm lo0 lo1 lo2 lo3 lo0b lo1b lo2b lo3b vnw 0 pudrx_mixer

* powered-down copy, clocks static
VPDP pdp 0 {vdd}
VHI  shi 0 {vdd}
VLOW slo 0 0
XBUFP shi slo slo shi pdp pl0 pl1 pl2 pl3 pl0b pl1b pl2b pl3b vddlp 0 pudrx_lobuf
XMIXP cm cm cm cm cm pl0 pl1 pl2 pl3 pl0b pl1b pl2b pl3b vnw 0 pudrx_mixer

* powered-down copy, clocks running
XBUFR lip lin lqp lqn pdp pr0 pr1 pr2 pr3 pr0b pr1b pr2b pr3b vddlr 0 pudrx_lobuf
XMIXR cm cm cm cm cm pr0 pr1 pr2 pr3 pr0b pr1b pr2b pr3b vnw 0 pudrx_mixer

.control
set num_threads=1
save v(pr0) v(pr1) v(pr2) v(pr3) v(pr0b) v(pr1b) v(pr2b) v(pr3b) v(vddlo) v(lo0) v(lo1) v(lo2) v(lo3) v(lo0b) v(lo1b) v(lo2b) v(lo3b) v(cm) i(vddlo) i(vddlp)
tran 1p 12n
let vh = v(vddlo)
let vd = vh[0]
let tp = 1/433e6
let tw = 0.2n + 3*tp
set tws = $&tw
let vmid = vd/2
let vlo = 0.1*vd
let vhi = 0.9*vd
let vcmsw = v(cm)
let vsw = vcmsw[0] + 0.1
set vm = $&vmid
set v1 = $&vlo
set v9 = $&vhi
set vs = $&vsw

* crossings at VDD/2 and at V_CM + 0.1 V, first after the window start
meas tran tr0 when v(lo0)=$vm rise=1 td=$tws > /dev/null
meas tran tr1 when v(lo1)=$vm rise=1 td=$tws > /dev/null
meas tran tr2 when v(lo2)=$vm rise=1 td=$tws > /dev/null
meas tran tr3 when v(lo3)=$vm rise=1 td=$tws > /dev/null
meas tran tf0 when v(lo0)=$vm fall=1 td=$tws > /dev/null
meas tran tf1 when v(lo1)=$vm fall=1 td=$tws > /dev/null
meas tran tf2 when v(lo2)=$vm fall=1 td=$tws > /dev/null
meas tran tf3 when v(lo3)=$vm fall=1 td=$tws > /dev/null
meas tran tf3n when v(lo3)=$vm fall=2 td=$tws > /dev/null
meas tran sr0 when v(lo0)=$vs rise=1 td=$tws > /dev/null
meas tran sr1 when v(lo1)=$vs rise=1 td=$tws > /dev/null
meas tran sr2 when v(lo2)=$vs rise=1 td=$tws > /dev/null
meas tran sr3 when v(lo3)=$vs rise=1 td=$tws > /dev/null
meas tran sf0 when v(lo0)=$vs fall=1 td=$tws > /dev/null
meas tran sf1 when v(lo1)=$vs fall=1 td=$tws > /dev/null
meas tran sf2 when v(lo2)=$vs fall=1 td=$tws > /dev/null
meas tran sf3 when v(lo3)=$vs fall=1 td=$tws > /dev/null
meas tran br0 when v(lo0b)=$vm rise=1 td=$tws > /dev/null
meas tran br1 when v(lo1b)=$vm rise=1 td=$tws > /dev/null
meas tran br2 when v(lo2b)=$vm rise=1 td=$tws > /dev/null
meas tran br3 when v(lo3b)=$vm rise=1 td=$tws > /dev/null
meas tran bf0 when v(lo0b)=$vm fall=1 td=$tws > /dev/null
meas tran bf1 when v(lo1b)=$vm fall=1 td=$tws > /dev/null
meas tran bf2 when v(lo2b)=$vm fall=1 td=$tws > /dev/null
meas tran bf3 when v(lo3b)=$vm fall=1 td=$tws > /dev/null

* gaps between adjacent phases (phase 3 ends as phase 0 starts)
let g01 = tr1 - tf0
let g12 = tr2 - tf1
let g23 = tr3 - tf2
let g30 = tr0 - tf3
let s01 = sr1 - sf0
let s12 = sr2 - sf1
let s23 = sr3 - sf2
let s30 = sr0 - sf3
let gv = vector(4)
let gv[0] = g01
let gv[1] = g12
let gv[2] = g23
let gv[3] = g30
let sv = vector(4)
let sv[0] = s01
let sv[1] = s12
let sv[2] = s23
let sv[3] = s30
let gap_min_ps = 1e12*vecmin(gv)
let gap_max_ps = 1e12*vecmax(gv)
let gapsw_min_ps = 1e12*vecmin(sv)
let gapsw_max_ps = 1e12*vecmax(sv)

* NMOS-gate vs PMOS-gate alignment: on edges (LOk up, LOkB down), off edges
let av = vector(8)
let av[0] = tr0 - bf0
let av[1] = tr1 - bf1
let av[2] = tr2 - bf2
let av[3] = tr3 - bf3
let av[4] = tf0 - br0
let av[5] = tf1 - br1
let av[6] = tf2 - br2
let av[7] = tf3 - br3
let align_max_ps = 1e12*vecmax(abs(av))
let align_on_ps = 1e12*(av[0]+av[1]+av[2]+av[3])/4
let align_off_ps = 1e12*(av[4]+av[5]+av[6]+av[7])/4

* duty of each phase at VDD/2
let duty0_pct = 100*(tf0 - tr0)/tp
let duty1_pct = 100*(tf1 - tr1)/tp
let duty2_pct = 100*(tf2 - tr2)/tp
let duty3_pct = 100*(tf3n - tr3)/tp

* 10-90% edges at the switch gates
meas tran ra0 when v(lo0)=$v1 rise=1 td=$tws > /dev/null
meas tran rb0 when v(lo0)=$v9 rise=1 td=$tws > /dev/null
meas tran fa0 when v(lo0)=$v9 fall=1 td=$tws > /dev/null
meas tran fb0 when v(lo0)=$v1 fall=1 td=$tws > /dev/null
meas tran ra1 when v(lo1)=$v1 rise=1 td=$tws > /dev/null
meas tran rb1 when v(lo1)=$v9 rise=1 td=$tws > /dev/null
meas tran fa1 when v(lo1)=$v9 fall=1 td=$tws > /dev/null
meas tran fb1 when v(lo1)=$v1 fall=1 td=$tws > /dev/null
meas tran ra2 when v(lo2)=$v1 rise=1 td=$tws > /dev/null
meas tran rb2 when v(lo2)=$v9 rise=1 td=$tws > /dev/null
meas tran fa2 when v(lo2)=$v9 fall=1 td=$tws > /dev/null
meas tran fb2 when v(lo2)=$v1 fall=1 td=$tws > /dev/null
meas tran ra3 when v(lo3)=$v1 rise=1 td=$tws > /dev/null
meas tran rb3 when v(lo3)=$v9 rise=1 td=$tws > /dev/null
meas tran fa3 when v(lo3)=$v9 fall=1 td=$tws > /dev/null
meas tran fb3 when v(lo3)=$v1 fall=1 td=$tws > /dev/null
meas tran pa0 when v(lo0b)=$v1 rise=1 td=$tws > /dev/null
meas tran pb0 when v(lo0b)=$v9 rise=1 td=$tws > /dev/null
meas tran qa0 when v(lo0b)=$v9 fall=1 td=$tws > /dev/null
meas tran qb0 when v(lo0b)=$v1 fall=1 td=$tws > /dev/null
meas tran pa1 when v(lo1b)=$v1 rise=1 td=$tws > /dev/null
meas tran pb1 when v(lo1b)=$v9 rise=1 td=$tws > /dev/null
meas tran qa1 when v(lo1b)=$v9 fall=1 td=$tws > /dev/null
meas tran qb1 when v(lo1b)=$v1 fall=1 td=$tws > /dev/null
meas tran pa2 when v(lo2b)=$v1 rise=1 td=$tws > /dev/null
meas tran pb2 when v(lo2b)=$v9 rise=1 td=$tws > /dev/null
meas tran qa2 when v(lo2b)=$v9 fall=1 td=$tws > /dev/null
meas tran qb2 when v(lo2b)=$v1 fall=1 td=$tws > /dev/null
meas tran pa3 when v(lo3b)=$v1 rise=1 td=$tws > /dev/null
meas tran pb3 when v(lo3b)=$v9 rise=1 td=$tws > /dev/null
meas tran qa3 when v(lo3b)=$v9 fall=1 td=$tws > /dev/null
meas tran qb3 when v(lo3b)=$v1 fall=1 td=$tws > /dev/null
let er = vector(4)
let ef = vector(4)
let ebr = vector(4)
let ebf = vector(4)
let er[0] = rb0 - ra0
let er[1] = rb1 - ra1
let er[2] = rb2 - ra2
let er[3] = rb3 - ra3
let ef[0] = fb0 - fa0
let ef[1] = fb1 - fa1
let ef[2] = fb2 - fa2
let ef[3] = fb3 - fa3
let ebr[0] = pb0 - pa0
let ebr[1] = pb1 - pa1
let ebr[2] = pb2 - pa2
let ebr[3] = pb3 - pa3
let ebf[0] = qb0 - qa0
let ebf[1] = qb1 - qa1
let ebf[2] = qb2 - qa2
let ebf[3] = qb3 - qa3
let edge_lo_rise_ps = 1e12*vecmax(er)
let edge_lo_fall_ps = 1e12*vecmax(ef)
let edge_lob_rise_ps = 1e12*vecmax(ebr)
let edge_lob_fall_ps = 1e12*vecmax(ebf)
let edge_max_ps = max(max(edge_lo_rise_ps, edge_lo_fall_ps), max(edge_lob_rise_ps, edge_lob_fall_ps))

* VDDLO current and power over two whole LO periods
let te = tw + 2*tp
set tes = $&te
meas tran qlo integ i(vddlo) from=$tws to=$tes > /dev/null
let i_vddlo_ma = -1e3*qlo/(2*tp)
let p_lo_mw = i_vddlo_ma*vd

* power-down leakage of the second buffer, from the transient's last nanosecond
meas tran ipd avg i(vddlp) from=11n to=12n > /dev/null
let i_pd_ua = -1e6*ipd
let vcm_v = vcmsw[0]

* power-down with the clocks running: the switch gates stay at their off rails
let prmax = max(max(max(v(pr0), v(pr1)), v(pr2)), v(pr3))
let prbmin = min(min(min(v(pr0b), v(pr1b)), v(pr2b)), v(pr3b))
let pd_lo_max_mv = 1e3*vecmax(prmax)
let pd_lob_min_v = vecmin(prbmin)

echo "vcm_v = $&vcm_v"
echo "gap_min_ps = $&gap_min_ps"
echo "gap_max_ps = $&gap_max_ps"
echo "gapsw_min_ps = $&gapsw_min_ps"
echo "gapsw_max_ps = $&gapsw_max_ps"
echo "align_max_ps = $&align_max_ps"
echo "align_on_ps = $&align_on_ps"
echo "align_off_ps = $&align_off_ps"
echo "edge_lo_rise_ps = $&edge_lo_rise_ps"
echo "edge_lo_fall_ps = $&edge_lo_fall_ps"
echo "edge_lob_rise_ps = $&edge_lob_rise_ps"
echo "edge_lob_fall_ps = $&edge_lob_fall_ps"
echo "edge_max_ps = $&edge_max_ps"
echo "duty0_pct = $&duty0_pct"
echo "duty1_pct = $&duty1_pct"
echo "duty2_pct = $&duty2_pct"
echo "duty3_pct = $&duty3_pct"
echo "i_vddlo_ma = $&i_vddlo_ma"
echo "p_lo_mw = $&p_lo_mw"
echo "i_pd_ua = $&i_pd_ua"
echo "pd_lo_max_mv = $&pd_lo_max_mv"
echo "pd_lob_min_v = $&pd_lob_min_v"
.endc

.end
