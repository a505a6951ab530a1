* Cadiq fm: FM part of the phase noise at 1 MHz offset at one Vc
.param vcx={vc} ten=1n test=0
.include fixture.inc
.include ../spice/cadiq_qvco.spice
.include fm_nodes.inc

.control
set wr_singlescale
set wr_vecnames
option method=gear
save xdut.tip xdut.tin xdut.tqp xdut.tqn fm_g1 fm_g2 fm_cm xdut.xcore.pbcf xdut.xcore.pgf vc xdut.xcore.fs xdut.xcore.vb2

let row = @vtune[dc]
set vc_row = "$&row"
let row = @iref0[dc]
set iref_row = "$&row"
let row = @vsup[dc]
set vdd_row = "$&row"

* =========================== slopes ========================================================
* Four runs: Vc - 50 mV, Vc + 50 mV, the latter with VB2 pulled back to its Vc - 50 mV level
* by a DC current, and the latter with IREF 1 % up instead. Each step moves the frequency by
* K1 dG1 + K2 dG2 + P dX (G1 and G2 the mean gates of the large and small slice, X the tail
* bias), so the three steps give all three slopes. The printed kg is K1 + K2, the slope per
* volt of all eight gates moving together, as from VDD or the tank common mode.
* The gates settle in microseconds, so every change is made in the operating point ahead of
* the run. The frequency is taken from 58 to 65 ns, because the tail-gate bypass opens 40 ns
* after the enable edge at tt but 54 ns after it at ff_hot. A 5 ps step reads the slopes
* within 1 % and the figure within 0.05 dB of a 2 ps step, in half the time.
let value = $vc_row - 0.05
alter vtune dc = value
op
let row = v(xdut.xcore.vb2)
set vb2_low = "$&row"
tran 5p 65n 57n
wrdata fm_lo.dat v(xdut.tip) v(xdut.tin) v(xdut.tqp) v(xdut.tqn) v(fm_g1) v(fm_g2) v(fm_cm) v(xdut.xcore.pbcf) v(xdut.xcore.pgf) v(vc) v(xdut.xcore.fs)

let value = $vc_row + 0.05
alter vtune dc = value
tran 5p 65n 57n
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
tran 5p 65n 57n
wrdata fm_vb2.dat v(xdut.tip) v(xdut.tin) v(xdut.tqp) v(xdut.tqn) v(fm_g1) v(fm_g2) v(fm_cm) v(xdut.xcore.pbcf) v(xdut.xcore.pgf) v(vc) v(xdut.xcore.fs)
alter ivb2 dc = 0

let value = 1.01 * $iref_row
alter iref0 dc = value
tran 5p 65n 57n
wrdata fm_step.dat v(xdut.tip) v(xdut.tin) v(xdut.tqp) v(xdut.tqn) v(fm_g1) v(fm_g2) v(fm_cm) v(xdut.xcore.pbcf) v(xdut.xcore.pgf) v(vc) v(xdut.xcore.fs)

* =========================== small signal at the enabled operating point ==================
* The macro is enabled from here on, because the tails carry current only then and the tank
* common mode, which terminates the gates' coupling capacitors, is then held by the cores.
* The bypass timer has run out at DC, so the tail gates sit behind their filters.
let value = $vc_row
alter vtune dc = value
let value = $iref_row
alter iref0 dc = value
let value = $vdd_row
alter ven dc = value
save all

* Tail weights: pull of each filtered tail gate line on the tails' common node, per volt of it
tf v(fm_tails) ifix
set tails_per_ifix = "$&transfer_function"
tf v(xdut.xcore.pbcf) ifix
set pbcf_per_ifix = "$&transfer_function"
tf v(fm_tails) ifb
set tails_per_ifb = "$&transfer_function"
tf v(xdut.xcore.pgf) ifb
set pgf_per_ifb = "$&transfer_function"
let value = $tails_per_ifix / $pbcf_per_ifix
alter vwfix dc = value
echo "weight_fixed = $&value" > fm_weights.txt
let value = $tails_per_ifb / $pgf_per_ifb
alter vwfb dc = value
echo "weight_feedback = $&value" >> fm_weights.txt
op
let fs_dc = v(xdut.xcore.fs)
echo "fs_dc = $&fs_dc" >> fm_weights.txt

* Transfers at 1 MHz from the fixed tail line and from each tap
alter ifix ac = 1
ac lin 1 1meg 1meg
print v(fm_g1) v(fm_g2) v(fm_cm) v(fm_tail) v(fm_quad) > fm_ac_tail.txt
alter ifix ac = 0
alter ivb1 ac = 1
ac lin 1 1meg 1meg
print v(fm_g1) v(fm_g2) v(fm_vb1) v(fm_vb2) > fm_ac_vb1.txt
alter ivb1 ac = 0
alter ivb2 ac = 1
ac lin 1 1meg 1meg
print v(fm_g1) v(fm_g2) v(fm_vb1) v(fm_vb2) > fm_ac_vb2.txt
alter ivb2 ac = 0

* Noise at 1 MHz, every source listed: each slice, the tail bias, their pairwise sums and the
* sums with the turned tail bias for the cross-spectra, and the taps
noise v(fm_g1) vnin lin 1 1meg 1meg 1
print all > fm_noise_g1.txt
noise v(fm_g2) vnin lin 1 1meg 1meg 1
print all > fm_noise_g2.txt
noise v(fm_tail) vnin lin 1 1meg 1meg 1
print all > fm_noise_tail.txt
noise v(fm_g12) vnin lin 1 1meg 1meg 1
print all > fm_noise_g12.txt
noise v(fm_g1x) vnin lin 1 1meg 1meg 1
print all > fm_noise_g1x.txt
noise v(fm_g2x) vnin lin 1 1meg 1meg 1
print all > fm_noise_g2x.txt
noise v(fm_g1q) vnin lin 1 1meg 1meg 1
print all > fm_noise_g1q.txt
noise v(fm_g2q) vnin lin 1 1meg 1meg 1
print all > fm_noise_g2q.txt
noise v(fm_vb1) vnin lin 1 1meg 1meg 1
print all > fm_noise_vb1.txt
noise v(fm_vb2) vnin lin 1 1meg 1meg 1
print all > fm_noise_vb2.txt
.endc
.end
