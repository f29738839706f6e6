* Common stimulus of the pudrx benches (architecture: Benches, common stimulus), with
* supplies.inc: bench clocks at f_lo with 60 ps 10-90% edges; a 50 ohm source with the
* application's 100 pF DC block and 0.5 pF of pad and ESD at the RF pin; the receiver;
* 1 pF on each output. The RF tone sits at f_lo, its phase rf_ph counted from the centre
* of the phase-0 window at the switch gates (t_buf is the LO buffers' delay, 323 ps at tt
* from the logap bench),
* rf_dbm available; the blocker at f_lo + f_boff. lo_run = 0 holds the clocks at their
* *_dc levels.
.include supplies.inc
.param t_lo = {1/f_lo}
.param t_edge = 75p
.param t_buf = 320p
.param lo_run = 1
* lo_ss = 1 starts LOQ_N high: every switch is off in the operating point and phase 0
* follows at once, so the LO runs in its own pattern from the first quarter and a run
* preset near its settled state gets no start-up kick (preset.inc). A switch that is
* on in the operating point returns channel charge at its first turn-off that it never
* drew. lo_ss = 0 starts every clock low.
.param lo_ss = 0
* clock period: t_lo when running; held (lo_run = 0), 1 s, so that the idle clocks put no
* breakpoints into long transients
.param t_per = {t_lo + (1 - lo_run)}
* settling before the 100-cycle window of the LO benches (gain, blocker, s11, power)
.param t_settle = 0.5u
.param ip_dc = 0 in_dc = 0 qp_dc = 0 qn_dc = 0
.param rf_dbm = -40 rf_on = 1 rf_ph = 0
.param blk_dbm = -6
.param blk_on = 0 f_boff = 21.65e6
.param pre_on = 0 v_pre = 0
.param rsw_ac = 0
* source EMF amplitudes: P_avail = V_s^2 / (8 R_s)
.param vs_rf = {rf_on * sqrt(400 * pow(10, (rf_dbm - 30) / 10))}
* the blocker level, by name, so that a sweep (signoff sim --at blk_dbm=...) can set it
.param p_blk_dbm = {blk_dbm}
.param vs_blk = {blk_on * sqrt(400 * pow(10, (p_blk_dbm - 30) / 10))}
.param ph_rf = {rf_ph + 90 - 360 * f_lo * (t_lo / 8 + t_buf)}
vvsrf VSRF 0 {vs_rf}
vtset TSET 0 {t_settle}
* quadrature bench clocks: I_P 0, Q_P 90, I_N 180, Q_N 270 deg. PULSE sources: each edge
* is a breakpoint at which ngspice restarts its integration, which keeps the averaged
* baseband outputs accurate at the default tolerances (smooth tanh-edged clocks with no
* breakpoints took a third fewer time points but wandered by +-2.5 % over microseconds at
* the default trtol; design notes).
vloip LOI_P 0 PULSE({ip_dc*vdd} {vdd*(lo_run+(1-lo_run)*ip_dc)} 0 {t_edge} {t_edge} {t_per/2-t_edge} {t_per})
vloqp LOQ_P 0 PULSE({qp_dc*vdd} {vdd*(lo_run+(1-lo_run)*qp_dc)} {t_lo/4} {t_edge} {t_edge} {t_per/2-t_edge} {t_per})
vloin LOI_N 0 PULSE({in_dc*vdd} {vdd*(lo_run+(1-lo_run)*in_dc)} {t_lo/2} {t_edge} {t_edge} {t_per/2-t_edge} {t_per})
vloqn LOQ_N 0 PULSE({vdd*((1-lo_run)*qn_dc+lo_run*lo_ss)} {vdd*((1-lo_run)*qn_dc+lo_run*(1-lo_ss))} {t_lo/4+(1-lo_ss)*t_lo/2} {t_edge} {t_edge} {t_per/2-t_edge} {t_per})
* RF source: tone at f_lo and blocker at f_lo + f_boff, 50 ohm, DC block, pad
vrf RFS 0 SIN(0 {vs_rf} {f_lo} 0 0 {ph_rf})
vblk RFB RFS SIN(0 {vs_blk} {f_lo+f_boff} 0 0 0)
rsrc RFB RFA 50
vrfi RFA RFC 0
cdc RFC RF 100p
cpad RF 0 0.5p
* small-signal current into RF for the switch resistance (ac only, gain bench)
irsw 0 RF DC 0 AC {rsw_ac}
* optional RF precharge (wake bench, review F7): RF forced to v_pre until PD is released
vpre_ctl PRE 0 PWL(0 {pre_on} {t_rel} {pre_on} {t_rel+1n} 0)
vpre VPRE 0 {v_pre*vdd}
spre RF VPRE PRE 0 sw_pre
.model sw_pre sw vt=0.5 vh=0.1 ron=10 roff=1e12
* the receiver and its loads
xdut RF LOI_P LOI_N LOQ_P LOQ_N BBI_P BBI_N BBQ_P BBQ_N PD TRIM0 TRIM1 TRIM2 TRIM3 VDDA VDDLO 0 pudrx
cl_ip BBI_P 0 1p
cl_in BBI_N 0 1p
cl_qp BBQ_P 0 1p
cl_qn BBQ_N 0 1p
