* Cadiq tuning_tone: a 1 MHz tone on VC in the running oscillator against the tuning port's AC
.param vcx={vc} ten=1n test=0
.include fixture.inc
.include ../spice/cadiq_qvco.spice
.include fm_nodes.inc

* Ammeter in the macro's VC lead, between the fixture's node vc and pin 5 of XDUT
.probe i(xdut,5)

* Tone current into node vc, off until the control turns it on. It starts as a cosine, so that
* it leaves no mean charge on the loop filter's 200 pF.
Itone  0 vc dc 0 ac 0 sin(0 0 1meg 0 0 90)

.control
set wr_singlescale
set wr_vecnames
.include fm_slopes.inc

* =========================== tone on VC ====================================================
* About 1 kohm at node vc takes 3 uA to 3 mV. The fit window opens at 300 ns, once the loop
* filter's start has died away, and holds two tone periods. The run is saved from 250 ns only.
let value = $vc_row
alter vtune dc = value
let value = $iref_row
alter iref0 dc = value
set tone_amp = 3e-6
set tone_hz  = 1e6
echo "tone_a = $tone_amp"  > tuning_tone.txt
echo "tone_hz = $tone_hz" >> tuning_tone.txt

alter itone sin = [ 0 $tone_amp $tone_hz 0 0 90 ]
tran 5p 2.4u 250n
wrdata tuning_tone.dat v(xdut.tip) v(xdut.tin) v(xdut.tqp) v(xdut.tqn) v(fm_g1) v(fm_g2) v(fm_cm) v(xdut.xcore.pbcf) v(xdut.xcore.pgf) v(vc) v(xdut.xcore.fs)
alter itone sin = [ 0 0 $tone_hz 0 0 90 ]

.include fm_weights.inc

.include tuning_ac.inc
.endc
.end
