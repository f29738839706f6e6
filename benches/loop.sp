* pudrx loop bench: phase margin of the I TIA's loop (row tia_phase_margin)
* The drawn core alone with the trim DAC, switch gates held off, R_th = 240 ohm at each
* I input (the mixer's baseband source). The loop is opened where the TIA's R_F || C_F
* leave its outputs (core pins BBI_* and FBI_*) by a Tian probe: a series voltage source
* and a shunt current source, driven differentially (pm_deg, the row) and in common mode
* (pm_cm_deg). T = -1 / (1 - 1 / (2 (I1 V2 - V1 I2) + V1 + I2)), runs 1 (voltage) and
* 2 (current); the margin is 180 deg plus the phase of T where |T| = 1.
* The core and the trim DAC only: in signoff/pudrx.toml both are listed cells (signoff
* supplies them and drops these copies); signoff/core.toml lists the core alone, and the
* trim DAC comes from its include here.
.include ../circuits/pudrx_core.spice
.include ../circuits/pudrx_trim.spice
.include supplies.inc
.param pinj = 0 ivinj = 0 iiinj = 0
* the core with its trim DAC and the bench's current probes, LO gates off
.subckt pudrx_loopdut BI_P BI_N BBI_P BBI_N FBI_P FBI_N PD TRIM0 TRIM1 TRIM2 TRIM3 VDDA VSS
xcore RF BI_P BI_N BQ_P BQ_N BBI_P BBI_N FBI_P FBI_N
+ VSS VSS VSS VSS VDDA VDDA VDDA VDDA ICORE IREF VBP VBN VKEEP PD
+ VDDA VDDA_TI VDDA_R VSS pudrx_core
xtrim ICORE IREF TRIM0 TRIM1 TRIM2 TRIM3 VDDA VSS pudrx_trim
vprobe_ti VDDA VDDA_TI 0
vprobe_r VDDA VDDA_R 0
* the Q inputs and RF see only switches that are off here
rbq_p BQ_P VSS 1g
rbq_n BQ_N VSS 1g
rrf RF VSS 1g
.ends pudrx_loopdut
xdut BI_P BI_N BBI_P BBI_N FBI_P FBI_N PD TRIM0 TRIM1 TRIM2 TRIM3 VDDA 0 pudrx_loopdut
* R_th at each input; 1 F keeps the inputs' DC free
rthp BI_P RTP 240
cthp RTP 0 1
rthn BI_N RTN 240
cthn RTN 0 1
* output loads
cl_ip BBI_P 0 1p
cl_in BBI_N 0 1p
* Tian probes: ivinj, iiinj select the run; pinj = +1 differential, -1 common mode
vip BBI_P FBI_P DC 0 AC {ivinj}
vin BBI_N FBI_N DC 0 AC {-pinj*ivinj}
iip 0 BBI_P DC 0 AC {iiinj}
iin 0 BBI_N DC 0 AC {-pinj*iiinj}
.include trim_search.inc
.control
set num_threads=1
foreach l_mode 1 2
  if $l_mode eq 1
    set l_sg = 1
    set l_nm = dm
  else
    set l_sg = -1
    set l_nm = cm
  end
  alterparam pinj = $l_sg
  alterparam ivinj = 1
  alterparam iiinj = 0
  reset
  ac dec 40 1e4 1e10
  let l_v1 = (v(bbi_p) - $l_sg * v(bbi_n)) / 2
  let l_i1 = (i(vip) - $l_sg * i(vin)) / 2
  set l_p1 = $curplot
  alterparam ivinj = 0
  alterparam iiinj = 1
  reset
  ac dec 40 1e4 1e10
  let l_v2 = (v(bbi_p) - $l_sg * v(bbi_n)) / 2
  let l_i2 = (i(vip) - $l_sg * i(vin)) / 2
  let l_v1 = {$l_p1}.l_v1
  let l_i1 = {$l_p1}.l_i1
  let l_t = -1 / (1 - 1 / (2 * (l_i1 * l_v2 - l_v1 * l_i2) + l_v1 + l_i2))
  let l_tdb = db(l_t)
  let l_ph = 180 / pi * cph(l_t)
  meas ac l_fc when l_tdb=0 fall=1
  meas ac l_phc find l_ph at=l_fc
  let l_pm = 180 + l_phc
  let l_t0 = l_tdb[0]
  let l_fmhz = l_fc / 1e6
  set l_pm_{$l_nm} = "$&l_pm"
  set l_t0_{$l_nm} = "$&l_t0"
  set l_fc_{$l_nm} = "$&l_fmhz"
end
echo "pm_deg = $l_pm_dm"
echo "loop_gain_dc_db = $l_t0_dm"
echo "f_unity_mhz = $l_fc_dm"
echo "pm_cm_deg = $l_pm_cm"
echo "loop_gain_cm_dc_db = $l_t0_cm"
echo "f_unity_cm_mhz = $l_fc_cm"
.endc
.end
