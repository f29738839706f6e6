* pudrx input-match bench: S11 at f_lo
* -----------------------------------------------------------------------------
* s11.sp  input match, 20 LO cycles after 1.2 us
* -----------------------------------------------------------------------------
* The tone's baseband response settles as one pole (0.14 us at ss_hot), and S11
* moves 0.08 dB for each percent of it still to come: 1.2 us leaves about 0.002 dB.
.include dut.inc
.include stimulus.inc
.include trim_search.inc
.control
set s11_cycles = 20
set s11_lookback = 0.4e-6
alterparam t_settle = 1.2u
reset
.endc
.include s11.inc
.end
