* pudrx input-match check, short: S11 at tt after 0.2 us
* -----------------------------------------------------------------------------
* s11short.sp  short S11 run for make s11-check (design review F4)
* -----------------------------------------------------------------------------
* With the tone on S11 is defined; with the tone off it must come out undefined.
.include dut.inc
.include stimulus.inc
.include trim_search.inc
.control
set s11_cycles = 20
alterparam t_settle = 0.2u
reset
.endc
.include s11.inc
.end
