* pudrx wake-up waveform (a datasheet curve; no row): the wake bench itself (benches/wake.sp,
* RF held by the keeper in power-down; its measurement benches/wake.inc: LO static, PD high
* for 20 us, then released, 40 us in all), which also prints its figures, then the replica
* current and the I and Q TIA output common modes that wake.inc forms (w_ir, w_ci, w_cq)
* written against time to wake_wave.dat in the run's folder (wrdata: time and value for
* each, in that order).
.include wake.sp
.control
wrdata wake_wave.dat w_ir w_ci w_cq
.endc
.end
