* pudrx input-match bench: S11 at f_lo (stretch row s11; design review F4): the tone at 0
* and 180 deg, the RF pin's voltage and current phasors over 20 LO cycles after t_settle
* (0.5 us, as the gain bench: the settling study in the README); the measurement is
* benches/s11.inc. The specification names no window for S11: 20 whole cycles resolve the
* phasor at f_lo, and the 0/180 difference removes what does not follow the tone.
.include dut.inc
.include stimulus.inc
.include trim_search.inc
.control
set s11_cycles = 20
.endc
.include s11.inc
.end
