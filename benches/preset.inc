* -----------------------------------------------------------------------------
* preset.inc  start state of the second tone phase
* -----------------------------------------------------------------------------
* The tone's baseband response settles with the TIA's closed-loop pole (about
* 110 ns at tt), so a run from the plain operating point needs 0.5 us. The second
* run of a 0/180 deg pair starts instead from the first run's state with each
* pair of TIA inputs and outputs exchanged, which a half LO period does to the
* circuit, so only its offset is left to settle. The DC block is preset on both
* sides: 100 pF recharged through the switches would kick the baseband by several
* mV. The hold acts in the operating point only and is released at t = 0; with
* the clocks started by lo_ss = 1 no switch is on there.
*
* Not used by the blocker bench: the blocker moves the rail VDDT on a slow time
* constant, and VDDT is not among these nodes.

* held values (V)
.param pre_oip = 0.62 pre_oin = 0.62 pre_oqp = 0.62 pre_oqn = 0.62
.param pre_xip = 0.68 pre_xin = 0.68 pre_xqp = 0.68 pre_xqn = 0.68
.param pre_rf = 0.68 pre_rfc = 0

* outputs, TIA inputs, the DC block's two sides
.ic v(bbi_p)={pre_oip} v(bbi_n)={pre_oin} v(bbq_p)={pre_oqp} v(bbq_n)={pre_oqn}
.ic v(xdut.bi_p)={pre_xip} v(xdut.bi_n)={pre_xin} v(xdut.bq_p)={pre_xqp} v(xdut.bq_n)={pre_xqn}
.ic v(rf)={pre_rf} v(rfc)={pre_rfc}
