* Supplies, power-down and trim pins of the pudrx benches (architecture: Benches, common
* stimulus). Both supplies at vdd, or (ramp0 = 0) a ramp from 0 to vdd in t_ramp; PD at
* pd0 before t_rel and pd1 after; the trim pins from tcode (the trim search sets it).
.param f_lo = 433e6
.param pd0 = 0 pd1 = 0 t_rel = 1u
.param tcode = 8
.param ramp0 = 1 t_ramp = 1u
* supplies: flat at vdd, or (ramp0 = 0) a ramp from 0 to vdd in t_ramp
vdda VDDA 0 PWL(0 {ramp0*vdd} {t_ramp} {vdd})
vddlo VDDLO 0 PWL(0 {ramp0*vdd} {t_ramp} {vdd})
* parameter carriers for the control blocks (read with @name[dc])
vvddref VDDREF 0 {vdd}
vflo FLO 0 {f_lo}
btempc TEMPC 0 V={temper}
vpd PD 0 PWL(0 {pd0*vdd} {t_rel} {pd0*vdd} {t_rel+1n} {pd1*vdd})
* trim code on TRIM3..TRIM0
vt0 TRIM0 0 {vdd*(tcode - 2*floor(tcode/2))}
vt1 TRIM1 0 {vdd*(floor(tcode/2) - 2*floor(tcode/4))}
vt2 TRIM2 0 {vdd*(floor(tcode/4) - 2*floor(tcode/8))}
vt3 TRIM3 0 {vdd*(floor(tcode/8) - 2*floor(tcode/16))}
