pudrx_mixer unit bench: on- and off-resistance of one switch against V_CM
* Phase 0 is on (LO0 = VDD, LO0B = 0), the others off. RF and the baseband
* nodes sit at V_CM; 100 uA DC into BI_P gives R_sw = (V(BI_P) - V(RF)) / 100 uA
* through the one closed switch. BQ_P is held 10 mV above RF: its current
* through the open switch of phase 1 gives R_off.
* Prints R_sw and R_off at V_CM = 0.4, 0.6, 0.8 and 0.9 V, and at the corner's
* own V_CM: the TIA's input common mode, where the switches hold RF and the
* baseband nodes (vtia_in of signoff sim benches/unit/bias.toml bias_op
* --corner C --at code=N at the trimmed code: tt 0.68, ss_cold 0.85, ss_hot
* 0.67, ff_hot 0.53 V).
* Run: signoff sim benches/unit/lomix.toml mixer_rsw --corner tt

.include ../../circuits/pudrx_mixer.spice

.param vcm=0.6 idc=100u

* LO levels: phase 0 on, phases 1 to 3 off
VLO0  lo0  0 {vdd}
VLO0B lo0b 0 0
VLO1  lo1  0 0
VLO1B lo1b 0 {vdd}
VLO2  lo2  0 0
VLO2B lo2b 0 {vdd}
VLO3  lo3  0 0
VLO3B lo3b 0 {vdd}
VNW   vnw  0 {vdd}

* RF and the baseband nodes at V_CM
VRF   rf   0 {vcm}
IBI   0 bi_p {idc}
VBQP  bq_p 0 {vcm+10m}
VBIN  bi_n 0 {vcm}
VBQN  bq_n 0 {vcm}

XMIX rf bi_p bq_p bi_n bq_n lo0 lo1 lo2 lo3 lo0b lo1b lo2b lo3b vnw 0 pudrx_mixer

* the simulation temperature, to pick the corner's V_CM
BTEMP tsim 0 V=temper
RTEMP tsim 0 1k

.control
set num_threads=1
option noinit

alterparam vcm=0.4
reset
op
let ron = (v(bi_p)-v(rf))/100u
let roff = 10m/(-i(vbqp))
echo "rsw_vcm040_ohm = $&ron"
let roffk = roff/1k
echo "roff_vcm040_kohm = $&roffk"

alterparam vcm=0.6
reset
op
let ron = (v(bi_p)-v(rf))/100u
let roffk = 10m/(-i(vbqp))/1k
echo "rsw_vcm060_ohm = $&ron"
echo "roff_vcm060_kohm = $&roffk"

alterparam vcm=0.8
reset
op
let ron = (v(bi_p)-v(rf))/100u
let roffk = 10m/(-i(vbqp))/1k
echo "rsw_vcm080_ohm = $&ron"
echo "roff_vcm080_kohm = $&roffk"

alterparam vcm=0.9
reset
op
let ron = (v(bi_p)-v(rf))/100u
let roffk = 10m/(-i(vbqp))/1k
echo "rsw_vcm090_ohm = $&ron"
echo "roff_vcm090_kohm = $&roffk"

* the corner's own V_CM, told by supply and temperature
let tc = v(tsim)
let vs = v(vnw)
let vc = 0.68
if vs < 1.7
  if tc < 0
    let vc = 0.85
  else
    let vc = 0.67
  end
end
if vs > 1.9
  let vc = 0.53
end
set vcc = $&vc
alterparam vcm=$vcc
reset
op
let ron = (v(bi_p)-v(rf))/100u
let roffk = 10m/(-i(vbqp))/1k
echo "vcm_corner_v = $vcc"
echo "rsw_corner_ohm = $&ron"
echo "roff_corner_kohm = $&roffk"
.endc

.end
