* Cadiq wrongseq: recovery from a full-amplitude wrong sequence, Q leading I
.param vcx=0.9 ten=1n test=0
.param fdrive=2.4e9 idrive=1.2m trel=15n
.include fixture.inc
.include ../spice/cadiq_qvco.spice

* Both tanks are driven at about their own amplitude in the wrong sequence until trel, then
* released over 1 ns
Bkickq xdut.tqp xdut.tqn i = {idrive} * sin(2*pi*{fdrive}*time + pi/2) * (time < {trel} ? 1 : max(0, 1 - (time - {trel})/1n))
Bkicki xdut.tip xdut.tin i = {idrive} * sin(2*pi*{fdrive}*time) * (time < {trel} ? 1 : max(0, 1 - (time - {trel})/1n))

.control
set wr_singlescale
set wr_vecnames
option method=gear
save xdut.tip xdut.tin xdut.tqp xdut.tqn
tran 4p 60n 54n
let tip = v(xdut.tip)
let tin = v(xdut.tin)
let tqp = v(xdut.tqp)
let tqn = v(xdut.tqn)
wrdata quad.dat tip tin tqp tqn
.endc
.end
