* Cadiq startup: enable edge to 90 % amplitude from a 1 mV seed
.param vcx={vc} ten=2n test=0
.include fixture.inc
.include ../spice/cadiq_qvco.spice

* 1 mV charge steps at the enable edge, Q a quarter period ahead of I (the wrong sequence)
Iseedq xdut.tqp xdut.tqn pulse(0 {seed} {ten} 5p 5p 15p)
Iseedi xdut.tip xdut.tin pulse(0 {seed} {ten+100p} 5p 5p 15p)

.control
set wr_singlescale
set wr_vecnames
option method=gear
save xdut.tip xdut.tin xdut.tqp xdut.tqn
* A 4 ps step reads t90 within 0.05 ns of a 2 ps step (ss_cold, Vc = 0.2 and 1.6 V), in half the time
tran 4p 70n
let tip = v(xdut.tip)
let tin = v(xdut.tin)
let tqp = v(xdut.tqp)
let tqn = v(xdut.tqn)
wrdata startup.dat tip tin tqp tqn
.endc
.end
