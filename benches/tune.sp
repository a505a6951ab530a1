* Cadiq tune: frequency at both ends of the tuning range
.param vcx=0.2 ten=1n test=0
.include fixture.inc
.include ../spice/cadiq_qvco.spice
.include settle.inc

* 1 mV charge step across the I tank at the enable edge
Iseed  xdut.tip xdut.tin pulse(0 {seed} {ten} 5p 5p 15p)

.control
set wr_singlescale
set wr_vecnames
option method=gear

* Vc = 0.2 V
tran 4p 68n 60n
let tip = v(xdut.tip)
let tin = v(xdut.tin)
let tqp = v(xdut.tqp)
let tqn = v(xdut.tqn)
wrdata tune_lo.dat tip tin tqp tqn

* Vc = 1.6 V
alterparam vcx=1.6
reset
tran 4p 68n 60n
let tip = v(xdut.tip)
let tin = v(xdut.tin)
let tqp = v(xdut.tqp)
let tqn = v(xdut.tqn)
wrdata tune_hi.dat tip tin tqp tqn
.endc
.end
