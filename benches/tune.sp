* Cadiq tune: frequency at both ends of the tuning range
.param vcx=0.2 ten=1n test=0 thold=20n
.include fixture.inc
.include ../spice/cadiq_qvco.spice
.include settle.inc

* 100 mV charge steps on both tanks, I a quarter period ahead of Q, so that the intended
* sequence runs at full swing by about 20 ns
Ikicki xdut.tip xdut.tin pulse(0 7.5m {ten}      5p 5p 15p)
Ikickq xdut.tqp xdut.tqn pulse(0 7.5m {ten+100p} 5p 5p 15p)

.control
set wr_singlescale
set wr_vecnames
option method=gear

* Each run starts from the enabled operating point, as the macro sits in a running radio: EN is
* high at DC, so the bypass timer has run out and the tail gates sit behind their filters. The
* holds keep the taps, gates, tail lines and VC there until thold = 20 ns, and the frequency is
* taken from 26 to 34 ns, as in the fm bench.
let row = @vsup[dc]
set vdd_row = "$&row"
alter ven dc = $vdd_row
alter @ven[pwl] = [ 0 $vdd_row 1n $vdd_row ]

* Vc = 0.2 V
tran 4p 34n 26n
let tip = v(xdut.tip)
let tin = v(xdut.tin)
let tqp = v(xdut.tqp)
let tqn = v(xdut.tqn)
wrdata tune_lo.dat tip tin tqp tqn

* Vc = 1.6 V
alter vtune dc = 1.6
tran 4p 34n 26n
let tip = v(xdut.tip)
let tin = v(xdut.tin)
let tqp = v(xdut.tqp)
let tqn = v(xdut.tqn)
wrdata tune_hi.dat tip tin tqp tqn
.endc
.end
