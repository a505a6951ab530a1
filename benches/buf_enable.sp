* Cadiq buf_enable: LO buffer device stress over enable, disable and re-enable
*------------------------------------------------------------------------------
* buf_enable.sp
* Buffer stress from the enable edges, whole macro
*------------------------------------------------------------------------------
.param vcx={vc} ten=1n test=0
.include fixture.inc
.include ../spice/cadiq_qvco.spice

* 1 mV charge step across the I tank at the enable edge
Iseed  xdut.tip xdut.tin pulse(0 {seed} {ten} 5p 5p 15p)

* Disable and quick re-enable
* The fixture's enable rises once. VDD / 200 Ohm into its 200 Ohm source pulls EN
* to VSS from 30 to 50 ns, so the second enable edge finds the buffer only 20 ns
* after its disable edge.
Idis   en 0 pulse(0 {vdd / 200} 30n 200p 200p 20n 1)
* The same seed at the second edge, so that the tank has settled again over the
* second half of the record, where the osc figures are taken
Iseed2 xdut.tip xdut.tin pulse(0 {seed} {ten + 49.2n} 5p 5p 15p)

.control
set wr_singlescale
set wr_vecnames
option method=gear
save vdd xdut.tip xdut.tin xdut.tqp xdut.tqn loip loin loqp loqn xdut.nbb
+ xdut.xbufi.gp xdut.xbufi.gn xdut.xbufi.gate xdut.xbufi.tail xdut.xbufi.top xdut.xbufi.off
+ xdut.xbufq.gp xdut.xbufq.gn xdut.xbufq.gate xdut.xbufq.tail xdut.xbufq.top xdut.xbufq.off
tran 2p 120n

let tip = v(xdut.tip)
let tin = v(xdut.tin)
let tqp = v(xdut.tqp)
let tqn = v(xdut.tqn)
wrdata osc.dat vdd tip tin tqp tqn xdut.tip xdut.tin xdut.tqp xdut.tqn loip loin loqp loqn xdut.nbb
+ xdut.xbufi.gp xdut.xbufi.gn xdut.xbufi.gate xdut.xbufi.tail xdut.xbufi.top xdut.xbufi.off
+ xdut.xbufq.gp xdut.xbufq.gn xdut.xbufq.gate xdut.xbufq.tail xdut.xbufq.top xdut.xbufq.off
.endc
.end
