* Cadiq lo: LO outputs of the whole macro at Vc = 0.9 V, started in the wrong sequence
.param vcx=0.9 ten=1n test=0 thold=55n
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
save loip loin loqp loqn
tran 4p 68n 60n
wrdata lo.dat loip loin loqp loqn
.endc
.end
