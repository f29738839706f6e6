pudrx_trim: I_ref against the trim code 0..15 (step and DNL)
* The trim DAC is driven by the bias block's own I_core and loads its IREF
* diode, as in the product. The code is a swept voltage; bench-only behavioural
* sources turn it into CMOS levels on T0..T3.
* IOUT carries 4 x I_ref (the VBN diode is 4 follower-sink units), so
* ratio_cK = IOUT/(4 I_core) = I_ref/I_core at code K (ideal 0.70 + 0.04 K).
* step_pct: mean step over codes 0..15 in % of I_core (ideal 4).
* dnl_max_lsb, inl_max_lsb: largest |DNL| and |INL| against the end-point line.
* gain_err_pct: full-scale span against the ideal 60 % of I_core.
.include ../../circuits/pudrx_bias.spice
.include ../../circuits/pudrx_trim.spice
Vdda vdda 0 {vdd}
Vddr vddr 0 {vdd}
Vpd pd 0 0
Vcode code 0 0
Bt0 t0 0 v={vdd*(floor(v(code)+0.5) - 2*floor((floor(v(code)+0.5))/2))}
Bt1 t1 0 v={vdd*(floor((floor(v(code)+0.5))/2) - 2*floor((floor(v(code)+0.5))/4))}
Bt2 t2 0 v={vdd*(floor((floor(v(code)+0.5))/4) - 2*floor((floor(v(code)+0.5))/8))}
Bt3 t3 0 v={vdd*floor((floor(v(code)+0.5))/8)}
xb icore iref vbp vbn vkeep rf pd vdda vddr 0 pudrx_bias
Vic iin icore 0
Vir iout iref 0
xt iin iout t0 t1 t2 t3 vdda 0 pudrx_trim
.control
set num_threads=1
dc vcode 0 15 1
let ir = i(vir)
let ic = i(vic)
let r = ir/ic/4
let ideal = (r[15] - r[0])/15
let step = r[1,15] - r[0,14]
let dnl = step/ideal - 1
let k = vector(16)
let inl = (r - (r[0] + k*ideal))/ideal
let dnl_max_lsb = vecmax(abs(dnl))
let inl_max_lsb = vecmax(abs(inl))
let step_pct = ideal*100
let gain_err_pct = ((r[15] - r[0])/0.6 - 1)*100
let i_ref_c0_ua = ir[0]*1e6/4
let i_ref_c15_ua = ir[15]*1e6/4
let i_core_ua = ic[0]*1e6
let ratio_c0 = r[0]
let ratio_c7 = r[7]
let ratio_c8 = r[8]
let ratio_c15 = r[15]
echo "i_core_ua = $&i_core_ua"
echo "i_ref_c0_ua = $&i_ref_c0_ua"
echo "i_ref_c15_ua = $&i_ref_c15_ua"
echo "ratio_c0 = $&ratio_c0"
echo "ratio_c7 = $&ratio_c7"
echo "ratio_c8 = $&ratio_c8"
echo "ratio_c15 = $&ratio_c15"
echo "step_pct = $&step_pct"
echo "gain_err_pct = $&gain_err_pct"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "inl_max_lsb = $&inl_max_lsb"
let c = 0
while c < 16
  let rc = r[c]
  let irc = ir[c]*1e6/4
  echo "code $&c: i_ref $&irc uA, ratio $&rc"
  let c = c + 1
end
.endc
.end
