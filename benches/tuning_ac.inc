* ------------------------------------------------------------------------------------------
* tuning_ac.inc: AC from the VC pin to the gates and tail line
* ------------------------------------------------------------------------------------------
* Control lines, included after fm_weights.inc, so at the enabled operating point with the
* tail-line weights set. The deck puts an ammeter in the macro's VC lead (.probe i(xdut,5)).

* =========================== tuning port ===================================================
* The fixture's loop filter drives node vc, so the post script reads every transfer per volt
* of v(vc). The 1 Hz point stands for DC, far below the taps' and the low-pass's corners.
alter vtune ac = 1
ac lin 1 1 1
wrdata tuning_dc.dat v(vc) v(fm_g1) v(fm_g2) v(fm_tail) xdut:vc#branch
ac dec 20 1k 1meg
wrdata tuning_ac.dat v(vc) v(fm_g1) v(fm_g2) v(fm_tail) xdut:vc#branch
alter vtune ac = 0
