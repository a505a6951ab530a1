* Cadiq fm: FM part of the phase noise at 1 MHz offset at one Vc
.param vcx={vc} ten=1n test=0 thold=20n
.include fixture.inc
.include ../spice/cadiq_qvco.spice
.include fm_nodes.inc
.include settle.inc

* Ammeter in the macro's VC lead, between the fixture's node vc and pin 5 of XDUT, for VC's input
* capacitance in the tuning-port run
.probe i(xdut,5)

.control
set wr_singlescale
set wr_vecnames
.include fm_slopes.inc

.include fm_weights.inc

.include tuning_ac.inc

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
