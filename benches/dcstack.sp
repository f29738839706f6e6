* pudrx DC-stack bench: the receiver's operating point at the corner, after the trim
* search (design review F1, F5; crossed corners). Phase 0 held on, LO and tone stopped.
* It probes the I TIA's inner nets G (inverter gates) and VDDT by their names in the drawn
* core's extraction (xtiai_xhp_g, xtiai_vddt: the schematic's xtiai.xhp.g with '_' for '.'),
* so it runs on the extracted core only.
* Prints the DC stack of the I TIA's P half (V_CM at input and output, VDDT, follower
* V_GS, inverter V_GS and V_SG, rail-source headroom VDDA - VDDT), R_sw of phase 0, and,
* with every switch off, the I TIA's half open-loop gain A (-v(out)/v(in) in place, at
* 10 kHz) and input impedance Z_in (C_BB included, 10 kHz) from a differential current
* into BI_P and BI_N. The output swing room: a slow triangle of differential current
* (+-150 uA, 4 us a ramp, LO static) moves the outputs; swing_up_mv and swing_dn_mv are
* the P output's excursions above and below its value at zero current at which its
* transimpedance slope has fallen to 90 % of the slope there.
.include dut.inc
.include stimulus.inc
.param iac = 0 iramp = 0
* differential current into the I inputs: AC, and a slow triangle for the swing room
iinp 0 xdut.bi_p DC 0 AC {iac} PWL(0 0 0.5u 0 2.5u {-iramp} 6.5u {iramp})
iinn 0 xdut.bi_n DC 0 AC {-iac} PWL(0 0 0.5u 0 2.5u {iramp} 6.5u {-iramp})
.include trim_search.inc
.control
set num_threads=1
* phase 0 held on: DC stack and R_sw
alterparam lo_run = 0
alterparam ip_dc = 1
alterparam qn_dc = 1
alterparam rf_on = 0
alterparam rsw_ac = 1
reset
op
let dc_vdd = @vvddref[dc]
let dc_vx = v(xdut.bi_p)
let dc_vy = v(bbi_p)
let dc_vg = v(xdut.xcore.xtiai_xhp_g)
let dc_vt = v(xdut.xcore.xtiai_vddt)
let dc_vcm = v(xdut.xcore.xtiai_vcmt)
let vgs_f_v = dc_vx - dc_vg
let vsg_p_v = dc_vt - dc_vg
let headroom_v = dc_vdd - dc_vt
let top_room_v = dc_vt - dc_vy
echo "vcm_target_v = $&dc_vcm"
echo "vcm_in_v = $&dc_vx"
echo "vcm_out_v = $&dc_vy"
echo "vddt_v = $&dc_vt"
echo "vgs_n_v = $&dc_vg"
echo "vgs_f_v = $&vgs_f_v"
echo "vsg_p_v = $&vsg_p_v"
echo "headroom_v = $&headroom_v"
echo "vddt_above_vcm_v = $&top_room_v"
ac lin 1 1e3 1e3
let rsw_ohm = mag(v(rf) - v(xdut.bi_p))
echo "rsw_ohm = $&rsw_ohm"
* every switch off: A and Z_in of the I TIA, then its output swing room
alterparam ip_dc = 0
alterparam qn_dc = 0
alterparam rsw_ac = 0
alterparam iac = 1
reset
op
ac lin 1 1e4 1e4
let a_half = mag(v(bbi_p) / v(xdut.bi_p))
let zin_ohm = mag((v(xdut.bi_p) - v(xdut.bi_n)) / 2)
echo "a_half = $&a_half"
echo "zin_ohm = $&zin_ohm"
alterparam iac = 0
alterparam iramp = 150u
reset
save v(bbi_p)
option method=gear
tran 20n 6.5u 2.5u 20n
rusage traniter tranpoints
linearize v(bbi_p)
let s_v = v(bbi_p)
let s_i = -150e-6 + 300e-6 * (time - 2.5e-6) / 4e-6
let s_n = length(s_v)
* slope dV/dI over the rising ramp: the current rises 75 uA/us, so dV/dI = (dV/dt) / 75
let s_d = deriv(s_v) / 75
let s_k = vector(s_n)
let s_zero = abs(s_i) le 1.5e-6
let s_m = vecmax(s_zero * s_k)
let s_d0 = s_d[$&s_m]
let s_v0 = s_v[$&s_m]
let s_ok = abs(s_d) ge 0.9 * abs(s_d0)
* the nearest index on each side of zero current where the slope has fallen
let s_lo = vecmax((1 - s_ok) * (s_k lt s_m) * s_k)
let s_hi = vecmin((1 - s_ok) * (s_k gt s_m) * s_k + (s_ok + (s_k le s_m)) * s_n)
let s_hi = s_hi * (s_hi lt s_n) + (s_n - 1) * (s_hi ge s_n)
let s_vlo = s_v[$&s_lo] - s_v0
let s_vhi = s_v[$&s_hi] - s_v0
let swing_up_mv = max(s_vlo, s_vhi) * 1e3
let swing_dn_mv = -min(s_vlo, s_vhi) * 1e3
echo "swing_up_mv = $&swing_up_mv"
echo "swing_dn_mv = $&swing_dn_mv"
.endc
.end
