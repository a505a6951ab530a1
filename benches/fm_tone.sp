* Cadiq fm_tone: frequency modulation from known tones, against the fm bench's slopes
.param vcx={vc} ten=1n test=0
.include fixture.inc
.include ../spice/cadiq_qvco.spice
.include fm_nodes.inc

* Tones into one varactor gate, the bias tap and the fixed tail line, off until the control
* turns them on
Itoneg 0 xdut.xcore.xci_vg1p dc 0 ac 0 sin(0 0 1meg)
Itonea 0 xdut.xcore.vb1     dc 0 ac 0 sin(0 0 1meg)
Itonet 0 xdut.pbc           dc 0 ac 0 sin(0 0 1meg)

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

* =========================== slopes, as in the fm bench ===================================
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

* =========================== tones at Vc ==================================================
* The gate and tap tones are short enough to simulate. The tail tone is slower, because the
* running common mode lags the tail current by tens of degrees at tens of MHz. The tap tone must be
* large, since the gates' own capacitance filters it 30 times at 20 MHz.
let value = $vc_row
alter vtune dc = value
let value = $iref_row
alter iref0 dc = value
set gate_amp = 5e-6
set gate_hz  = 20e6
set tap_amp  = 80e-6
set tap_hz   = 20e6
set tail_amp = 5e-6
set tail_hz  = 5e6
echo "gate_tone_a = $gate_amp"  > fm_tones.txt
echo "gate_tone_hz = $gate_hz" >> fm_tones.txt
echo "tap_tone_a = $tap_amp"   >> fm_tones.txt
echo "tap_tone_hz = $tap_hz"   >> fm_tones.txt
echo "tail_tone_a = $tail_amp" >> fm_tones.txt
echo "tail_tone_hz = $tail_hz" >> fm_tones.txt

alter itoneg sin = [ 0 $gate_amp $gate_hz ]
tran 2p 116n
wrdata fm_tone_gate.dat v(xdut.tip) v(xdut.tin) v(xdut.tqp) v(xdut.tqn) v(fm_gate) v(fm_cm) v(xdut.pbc) v(xdut.xcore.pg) v(vc)
alter itoneg sin = [ 0 0 $gate_hz ]

alter itonea sin = [ 0 $tap_amp $tap_hz ]
tran 2p 116n
wrdata fm_tone_tap.dat v(xdut.tip) v(xdut.tin) v(xdut.tqp) v(xdut.tqn) v(fm_gate) v(fm_cm) v(xdut.pbc) v(xdut.xcore.pg) v(vc)
alter itonea sin = [ 0 0 $tap_hz ]

alter itonet sin = [ 0 $tail_amp $tail_hz ]
tran 2p 416n
wrdata fm_tone_tail.dat v(xdut.tip) v(xdut.tin) v(xdut.tqp) v(xdut.tqn) v(fm_gate) v(fm_cm) v(xdut.pbc) v(xdut.xcore.pg) v(vc)
alter itonet sin = [ 0 0 $tail_hz ]

* =========================== small signal at the enabled operating point ==================
let value = $vdd_row
alter ven dc = value
save all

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

* Responses to each tone, per ampere, at its own frequency
alter itoneg ac = 1
ac lin 1 $gate_hz $gate_hz
print v(fm_gate) v(fm_cm) v(fm_tail) > fm_ac_tone_gate.txt
alter itoneg ac = 0
alter itonea ac = 1
ac lin 1 $tap_hz $tap_hz
print v(fm_gate) v(fm_cm) v(fm_tail) > fm_ac_tone_tap.txt
alter itonea ac = 0
alter itonet ac = 1
ac lin 1 $tail_hz $tail_hz
print v(fm_gate) v(fm_cm) v(fm_tail) > fm_ac_tone_tail.txt
alter itonet ac = 0
.endc
.end
