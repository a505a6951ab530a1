* Cadiq buf_enable: LO buffer device stress over the enable transient
*------------------------------------------------------------------------------
* buf_enable.sp
* Buffer stress from the enable edge, whole macro
*------------------------------------------------------------------------------
.param vcx={vc} ten=1n test=0
.include fixture.inc
.include ../spice/cadiq_qvco.spice

* 1 mV charge step across the I tank at the enable edge
Iseed  xdut.tip xdut.tin pulse(0 {seed} {ten} 5p 5p 15p)

.control
set wr_singlescale
set wr_vecnames
option method=gear
save vdd xdut.tip xdut.tin xdut.tqp xdut.tqn loip loin loqp loqn xdut.nbb
+ xdut.xbufi.gp xdut.xbufi.gn xdut.xbufi.gate xdut.xbufi.tail xdut.xbufi.top xdut.xbufi.off
+ xdut.xbufq.gp xdut.xbufq.gn xdut.xbufq.gate xdut.xbufq.tail xdut.xbufq.top xdut.xbufq.off
tran 2p 45n

let tip = v(xdut.tip)
let tin = v(xdut.tin)
let tqp = v(xdut.tqp)
let tqn = v(xdut.tqn)
wrdata osc.dat vdd tip tin tqp tqn xdut.tip xdut.tin xdut.tqp xdut.tqn loip loin loqp loqn xdut.nbb
+ xdut.xbufi.gp xdut.xbufi.gn xdut.xbufi.gate xdut.xbufi.tail xdut.xbufi.top xdut.xbufi.off
+ xdut.xbufq.gp xdut.xbufq.gn xdut.xbufq.gate xdut.xbufq.tail xdut.xbufq.top xdut.xbufq.off
.endc
.end
