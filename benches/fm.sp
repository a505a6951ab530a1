* Cadiq fm: FM part of the phase noise at 1 MHz offset at one Vc
.param vcx={vc} ten=1n test=0
.include fixture.inc
.include ../spice/cadiq_qvco.spice
.include fm_nodes.inc

.control
set wr_singlescale
set wr_vecnames
option method=gear
save xdut.tip xdut.tin xdut.tqp xdut.tqn fm_gate fm_cm xdut.pbc xdut.xcore.pg vc

let row = @vtune[dc]
set vc_row = "$&row"
let row = @iref0[dc]
set iref_row = "$&row"
let row = @vsup[dc]
set vdd_row = "$&row"

* =========================== slopes ========================================================
* Vc - 50 mV, Vc + 50 mV, then Vc + 50 mV with IREF 1 % up. The frequency is taken from 12 ns
* on, once the kick has built the swing. Each step moves it by K_g dG + P dX (G the mean gate, X
* the tail bias), so the two steps give both slopes.
let value = $vc_row - 0.05
alter vtune dc = value
tran 2p 24n
wrdata fm_lo.dat v(xdut.tip) v(xdut.tin) v(xdut.tqp) v(xdut.tqn) v(fm_gate) v(fm_cm) v(xdut.pbc) v(xdut.xcore.pg) v(vc)

let value = $vc_row + 0.05
alter vtune dc = value
tran 2p 24n
wrdata fm_hi.dat v(xdut.tip) v(xdut.tin) v(xdut.tqp) v(xdut.tqn) v(fm_gate) v(fm_cm) v(xdut.pbc) v(xdut.xcore.pg) v(vc)

let value = 1.01 * $iref_row
alter iref0 dc = value
tran 2p 24n
wrdata fm_step.dat v(xdut.tip) v(xdut.tin) v(xdut.tqp) v(xdut.tqn) v(fm_gate) v(fm_cm) v(xdut.pbc) v(xdut.xcore.pg) v(vc)

* =========================== small signal at the enabled operating point ==================
* The macro is enabled from here on, because the tails carry current only then and the tank
* common mode, which terminates the gates' coupling capacitors, is then held by the cores.
let value = $vc_row
alter vtune dc = value
let value = $iref_row
alter iref0 dc = value
let value = $vdd_row
alter ven dc = value
save all

* Tail weights: pull of each gate line on the tails' common node, per volt of that line
tf v(fm_tails) ifix
set tails_per_ifix = "$&transfer_function"
tf v(xdut.pbc) ifix
set pbc_per_ifix = "$&transfer_function"
tf v(fm_tails) ifb
set tails_per_ifb = "$&transfer_function"
tf v(xdut.xcore.pg) ifb
set pg_per_ifb = "$&transfer_function"
let value = $tails_per_ifix / $pbc_per_ifix
alter vwfix dc = value
echo "weight_fixed = $&value" > fm_weights.txt
let value = $tails_per_ifb / $pg_per_ifb
alter vwfb dc = value
echo "weight_feedback = $&value" >> fm_weights.txt

* Transfers at 1 MHz from the fixed tail line and from the tap
alter ifix ac = 1
ac lin 1 1meg 1meg
print v(fm_gate) v(fm_cm) v(fm_tail) v(fm_tap) > fm_ac_tail.txt
alter ifix ac = 0
alter itapin ac = 1
ac lin 1 1meg 1meg
print v(fm_gate) v(fm_tap) > fm_ac_tap.txt
alter itapin ac = 0

* Noise at 1 MHz, every source listed
noise v(fm_gate) vnin lin 1 1meg 1meg 1
print all > fm_noise_gate.txt
noise v(fm_tail) vnin lin 1 1meg 1meg 1
print all > fm_noise_tail.txt
noise v(fm_sum) vnin lin 1 1meg 1meg 1
print all > fm_noise_sum.txt
noise v(fm_tap) vnin lin 1 1meg 1meg 1
print all > fm_noise_tap.txt
.endc
.end
