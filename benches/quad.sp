* Cadiq quad: quadrature error at one Vc, started in the wrong sequence
.param vcx={vc} ten=1n test=0 thold=55n
.include fixture.inc
.include ../spice/cadiq_qvco.spice
.include settle.inc

* Q is kicked a quarter period before I, so Q leads I at the start
Iseedq xdut.tqp xdut.tqn pulse(0 {seed} {ten} 5p 5p 15p)
Iseedi xdut.tip xdut.tin pulse(0 {seed} {ten+100p} 5p 5p 15p)

.control
set wr_singlescale
set wr_vecnames
option method=gear
save xdut.tip xdut.tin xdut.tqp xdut.tqn
* An 8 ps step reads the error within 0.01 degree of a 4 ps step (-0.939 against -0.945 degrees
* at tt, Vc = 0.2 V with mismatch, -0.181 at 1.6 V without); the frequency it prints reads 0.4 % low
tran 8p 68n 60n
let tip = v(xdut.tip)
let tin = v(xdut.tin)
let tqp = v(xdut.tqp)
let tqn = v(xdut.tqn)
wrdata quad.dat tip tin tqp tqn
.endc
.end
