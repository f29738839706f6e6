* pudrx input-match check, short: the s11 measurement of benches/s11.inc at tt over 20 LO
* cycles after 0.2 us, for the planted fault of design review F4 (make s11-check): with the
* tone on S11 is defined; with the tone off (the fault's patch) it must come out undefined.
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
