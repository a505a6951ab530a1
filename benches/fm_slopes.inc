* ------------------------------------------------------------------------------------------
* fm_slopes.inc: slice slopes and tail pushing from four transients
* ------------------------------------------------------------------------------------------
* Control lines, included inside .control. They leave vc_row, iref_row and vdd_row set to
* the deck's own Vc, IREF and VDD, and vtune and iref0 altered away from them.

option method=gear
save xdut.tip xdut.tin xdut.tqp xdut.tqn fm_g1 fm_g2 fm_cm xdut.xcore.pbcf xdut.xcore.pgf vc xdut.xcore.fs xdut.xcore.vb2

let row = @vtune[dc]
set vc_row = "$&row"
let row = @iref0[dc]
set iref_row = "$&row"
let row = @vsup[dc]
set vdd_row = "$&row"

* EN high from DC on, for every run that follows
alter ven dc = $vdd_row
alter @ven[pwl] = [ 0 $vdd_row 1n $vdd_row ]

* =========================== slopes ========================================================
* Four runs: Vc - 50 mV, Vc + 50 mV, the latter with VB2 pulled back to its Vc - 50 mV level
* by a DC current, and the latter with IREF 1 % up instead. Each step moves the frequency by
* K1 dG1 + K2 dG2 + P dX (G1 and G2 the mean gates of the large and small slice, X the tail
* bias), so the three steps give all three slopes. The printed kg is K1 + K2, the slope per
* volt of all eight gates moving together, as from VDD or the tank common mode.
* The gates settle in microseconds, so every change is made in the operating point ahead of
* the run. Each run starts from the enabled operating point, as the macro sits in a running
* radio: EN is high at DC, so the bypass timer has run out and the tail gates sit behind their
* filters, and the 100 mV kick at 1 ns grows to full swing by about 20 ns. The deck's holds
* keep taps, gates and tail lines at that operating point until thold = 20 ns, and the
* frequency is taken from 26 to 34 ns; against a start from the enable edge read from 57 to
* 65 ns, the gates' mean then drifts 0.1 mV in 8 ns in place of 1 mV (tt, Vc = 0.75 V). A 5 ps
* step read the slopes within 1 % and the figure within 0.05 dB of a 2 ps step; a 6 ps step reads
* pn_fm within 0.03 dB, K_VCO within 0.3 % and the tuning-port gain to 0.0001 dB of a 5 ps step
* (ff_cold and ss_hot, Vc = 0.2 V).
let value = $vc_row - 0.05
alter vtune dc = value
op
let row = v(xdut.xcore.vb2)
set vb2_low = "$&row"
tran 6p 34n 26n
wrdata fm_lo.dat v(xdut.tip) v(xdut.tin) v(xdut.tqp) v(xdut.tqn) v(fm_g1) v(fm_g2) v(fm_cm) v(xdut.xcore.pbcf) v(xdut.xcore.pgf) v(vc) v(xdut.xcore.fs)

let value = $vc_row + 0.05
alter vtune dc = value
tran 6p 34n 26n
wrdata fm_hi.dat v(xdut.tip) v(xdut.tin) v(xdut.tqp) v(xdut.tqn) v(fm_g1) v(fm_g2) v(fm_cm) v(xdut.xcore.pbcf) v(xdut.xcore.pgf) v(vc) v(xdut.xcore.fs)

* The tap's resistance from a trial current, so that the step takes VB2 back by its Vc step
op
let row = v(xdut.xcore.vb2)
set vb2_high = "$&row"
alter ivb2 dc = -100n
op
let row = (v(xdut.xcore.vb2) - $vb2_high) / -100n
set vb2_ohm = "$&row"
let value = ($vb2_low - $vb2_high) / $vb2_ohm
alter ivb2 dc = value
tran 6p 34n 26n
wrdata fm_vb2.dat v(xdut.tip) v(xdut.tin) v(xdut.tqp) v(xdut.tqn) v(fm_g1) v(fm_g2) v(fm_cm) v(xdut.xcore.pbcf) v(xdut.xcore.pgf) v(vc) v(xdut.xcore.fs)
alter ivb2 dc = 0

let value = 1.01 * $iref_row
alter iref0 dc = value
tran 6p 34n 26n
wrdata fm_step.dat v(xdut.tip) v(xdut.tin) v(xdut.tqp) v(xdut.tqn) v(fm_g1) v(fm_g2) v(fm_cm) v(xdut.xcore.pbcf) v(xdut.xcore.pgf) v(vc) v(xdut.xcore.fs)
