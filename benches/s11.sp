* pudrx input-match bench: S11 at f_lo
* -----------------------------------------------------------------------------
* s11.sp  input match, 20 LO cycles after 0.4 us
* -----------------------------------------------------------------------------
.include dut.inc
.include stimulus.inc
.include trim_search.inc
.control
set s11_cycles = 20
alterparam t_settle = 0.4u
reset
.endc
.include s11.inc
.end
