* Cadiq fm_tone: frequency modulation from known tones, against the fm bench's slopes
.param vcx={vc} ten=1n test=0
.include fixture.inc
.include ../spice/cadiq_qvco.spice
.include fm_nodes.inc

* Tones into one gate of each slice, the large slice's tap and the filtered fixed tail line,
* off until the control turns them on
Itoneg1 0 xdut.xcore.xci_vg1p dc 0 ac 0 sin(0 0 1meg)
Itoneg2 0 xdut.xcore.xci_vg2p dc 0 ac 0 sin(0 0 1meg)
Itonea  0 xdut.xcore.vb1      dc 0 ac 0 sin(0 0 1meg)
Itonet  0 xdut.xcore.pbcf     dc 0 ac 0 sin(0 0 1meg)

.control
set wr_singlescale
set wr_vecnames
.include fm_slopes.inc

* =========================== tones at Vc ==================================================
* EN is high from DC on (fm_slopes.inc). Every fit window opens at 58 ns and holds two tone periods. The
* tail tone is slower, because the running common mode lags the tail current by tens of
* degrees at tens of MHz. The tap tone must be large, since the gates' own capacitance filters
* it 30 times at 20 MHz.
let value = $vc_row
alter vtune dc = value
let value = $iref_row
alter iref0 dc = value
set gate1_amp = 5e-6
set gate1_hz  = 20e6
set gate2_amp = 5e-6
set gate2_hz  = 20e6
set tap_amp   = 80e-6
set tap_hz    = 20e6
set tail_amp  = 5e-6
set tail_hz   = 5e6
echo "gate1_tone_a = $gate1_amp"  > fm_tones.txt
echo "gate1_tone_hz = $gate1_hz" >> fm_tones.txt
echo "gate2_tone_a = $gate2_amp" >> fm_tones.txt
echo "gate2_tone_hz = $gate2_hz" >> fm_tones.txt
echo "tap_tone_a = $tap_amp"     >> fm_tones.txt
echo "tap_tone_hz = $tap_hz"     >> fm_tones.txt
echo "tail_tone_a = $tail_amp"   >> fm_tones.txt
echo "tail_tone_hz = $tail_hz"   >> fm_tones.txt

alter itoneg1 sin = [ 0 $gate1_amp $gate1_hz ]
tran 5p 162n 57n
wrdata fm_tone_gate1.dat v(xdut.tip) v(xdut.tin) v(xdut.tqp) v(xdut.tqn) v(fm_g1) v(fm_g2) v(fm_cm) v(xdut.xcore.pbcf) v(xdut.xcore.pgf) v(vc) v(xdut.xcore.fs)
alter itoneg1 sin = [ 0 0 $gate1_hz ]

alter itoneg2 sin = [ 0 $gate2_amp $gate2_hz ]
tran 5p 162n 57n
wrdata fm_tone_gate2.dat v(xdut.tip) v(xdut.tin) v(xdut.tqp) v(xdut.tqn) v(fm_g1) v(fm_g2) v(fm_cm) v(xdut.xcore.pbcf) v(xdut.xcore.pgf) v(vc) v(xdut.xcore.fs)
alter itoneg2 sin = [ 0 0 $gate2_hz ]

alter itonea sin = [ 0 $tap_amp $tap_hz ]
tran 5p 162n 57n
wrdata fm_tone_tap.dat v(xdut.tip) v(xdut.tin) v(xdut.tqp) v(xdut.tqn) v(fm_g1) v(fm_g2) v(fm_cm) v(xdut.xcore.pbcf) v(xdut.xcore.pgf) v(vc) v(xdut.xcore.fs)
alter itonea sin = [ 0 0 $tap_hz ]

alter itonet sin = [ 0 $tail_amp $tail_hz ]
tran 5p 462n 57n
wrdata fm_tone_tail.dat v(xdut.tip) v(xdut.tin) v(xdut.tqp) v(xdut.tqn) v(fm_g1) v(fm_g2) v(fm_cm) v(xdut.xcore.pbcf) v(xdut.xcore.pgf) v(vc) v(xdut.xcore.fs)
alter itonet sin = [ 0 0 $tail_hz ]

.include fm_weights.inc

* Responses to each tone, per ampere, at its own frequency
alter itoneg1 ac = 1
ac lin 1 $gate1_hz $gate1_hz
print v(fm_g1) v(fm_g2) v(fm_cm) v(fm_tail) > fm_ac_tone_gate1.txt
alter itoneg1 ac = 0
alter itoneg2 ac = 1
ac lin 1 $gate2_hz $gate2_hz
print v(fm_g1) v(fm_g2) v(fm_cm) v(fm_tail) > fm_ac_tone_gate2.txt
alter itoneg2 ac = 0
alter itonea ac = 1
ac lin 1 $tap_hz $tap_hz
print v(fm_g1) v(fm_g2) v(fm_cm) v(fm_tail) > fm_ac_tone_tap.txt
alter itonea ac = 0
alter itonet ac = 1
ac lin 1 $tail_hz $tail_hz
print v(fm_g1) v(fm_g2) v(fm_cm) v(fm_tail) > fm_ac_tone_tail.txt
alter itonet ac = 0
.endc
.end
