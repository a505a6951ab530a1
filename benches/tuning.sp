* Cadiq tuning: oscillation frequency at one Vc, for the tuning curve
.param vcx={vc} ten=1n test=0
.include fixture.inc
.include ../spice/cadiq_qvco.spice

* 1 mV charge step across the I tank at the enable edge
Iseed  xdut.tip xdut.tin pulse(0 {seed} {ten} 5p 5p 15p)

.control
set wr_singlescale
set wr_vecnames
option method=gear
save xdut.tip xdut.tin xdut.tqp xdut.tqn
tran 2p 40n 32n
let tip = v(xdut.tip)
let tin = v(xdut.tin)
let tqp = v(xdut.tqp)
let tqn = v(xdut.tqn)
wrdata quad.dat tip tin tqp tqn
.endc
.end
