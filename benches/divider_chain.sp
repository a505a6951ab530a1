* Cadiq divider chain, buffer to CLK16
*------------------------------------------------------------------------------
* divider_chain.sp
* Buffer, div2, c2c and TSPC chain from one tank
*------------------------------------------------------------------------------

.include ../spice/cadiq_buf.spice
.include ../spice/cadiq_div2.spice
.include ../spice/cadiq_c2c.spice
.include ../spice/cadiq_tspc8.spice

* Stimulus
* tank_r is half the tank's 477 Ohm parallel resistance, one per node.
.param fin_ghz = 2.4
.param tank_dc = 0.65
.param tank_pk = 0.3
.param tank_r  = 240
.csparam vmid    = {vdd / 2}
.csparam fin_ghz = {fin_ghz}
.csparam t_stop  = {5n + 4.1 * 16 / (fin_ghz * 1e9)}

* Supplies, one per block
VBUF  VDD_BUF  0 {vdd}
VDIV  VDD_DIV  0 {vdd}
VC2C  VDD_C2C  0 {vdd}
VTSPC VDD_TSPC 0 {vdd}
VBIAS VDD_BIAS 0 {vdd}

* Bias diodes, one unit each
* The resistors follow {vdd} so each diode carries 50 uA at every supply.
RNBB  VDD_BIAS NBB {(vdd - 0.84) / 50u}
RNBD  VDD_BIAS NBD {(vdd - 0.84) / 50u}
XDNBB NBB NBB 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDNBD NBD NBD 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Tank nodes
VTP TANKP 0 sin({tank_dc} {tank_pk} {fin_ghz * 1e9} 0 0 0)
VTN TANKN 0 sin({tank_dc} {tank_pk} {fin_ghz * 1e9} 0 0 180)
RTP TANKP TIP {tank_r}
RTN TANKN TIN {tank_r}

* Chain
XBUF  VDD_BUF  0 TIP  TIN  LOIP LOIN NBB cadiq_buf
XDIV  VDD_DIV  0 LOIP LOIN DIVP DIVN NBD cadiq_div2
XC2C  VDD_C2C  0 DIVP DIVN CK8  NBD      cadiq_c2c
XTSPC VDD_TSPC 0 CK8  CLK16              cadiq_tspc8

* Mixer switch quad
* Sources and drains sit at VSS, which gives the gates their largest capacitance.
XMXP1 0 LOIP 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMXP2 0 LOIP 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMXN1 0 LOIN 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMXN2 0 LOIN 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* Wire loads
CWLOP LOIP  0 20f
CWLON LOIN  0 20f
CWCLK CLK16 0 10f

* Counter clock pin
CPIN  CLK16 0 2f

* Divider start
* The operating point is the div2 balanced state, which a noiseless transient
* can hold for good, so the master latch starts from a set state. Each TSPC
* stage starts with QB high, the state its keeper holds at rest, which also
* spares the operating point a search across the keeper loops.
.ic v(xdiv.mp)={vdd} v(xdiv.mn)={vdd - 0.4}
.ic v(xtspc.qb1)={vdd} v(xtspc.qb2)={vdd} v(xtspc.qb3)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(loip) v(loin) v(clk16) i(vbuf) i(vdiv) i(vc2c) i(vtspc)

* Every net of the divide-by-8, for post.py's stress figure
save vdd_tspc ck8
+ xtspc.p1 xtspc.a1 xtspc.x1 xtspc.b1 xtspc.e1 xtspc.an1 xtspc.f1 xtspc.qb1 xtspc.q1
+ xtspc.p2 xtspc.a2 xtspc.x2 xtspc.b2 xtspc.e2 xtspc.an2 xtspc.f2 xtspc.qb2 xtspc.q2
+ xtspc.p3 xtspc.a3 xtspc.x3 xtspc.b3 xtspc.e3 xtspc.an3 xtspc.f3 xtspc.qb3

tran 2p $&t_stop 0 5p
wrdata divider_chain.dat vdd_tspc ck8 clk16
+ xtspc.p1 xtspc.a1 xtspc.x1 xtspc.b1 xtspc.e1 xtspc.an1 xtspc.f1 xtspc.qb1 xtspc.q1
+ xtspc.p2 xtspc.a2 xtspc.x2 xtspc.b2 xtspc.e2 xtspc.an2 xtspc.f2 xtspc.qb2 xtspc.q2
+ xtspc.p3 xtspc.a3 xtspc.x3 xtspc.b3 xtspc.e3 xtspc.an3 xtspc.f3 xtspc.qb3

* CLK16 period over three cycles
meas tran t1 when v(clk16)=$&vmid rise=1 td=5n
meas tran t4 when v(clk16)=$&vmid rise=4 td=5n
let f_clk16_mhz = 3 / (t4 - t1) / 1e6
let clk16_ratio = f_clk16_mhz * 16 / (fin_ghz * 1e3)

* LO swing with the mixer load
let lo = v(loip) - v(loin)
meas tran lo_max max lo from=$&t1 to=$&t4
meas tran lo_min min lo from=$&t1 to=$&t4
let buf_swing_vpp = lo_max - lo_min

* Supply currents over whole CLK16 cycles
meas tran i_buf avg i(vbuf) from=$&t1 to=$&t4
meas tran i_div avg i(vdiv) from=$&t1 to=$&t4
meas tran i_c2c avg i(vc2c) from=$&t1 to=$&t4
meas tran i_tspc avg i(vtspc) from=$&t1 to=$&t4
let idd_buf_ma = -i_buf * 1e3
let idd_div2_ma = -i_div * 1e3
let idd_c2c_ma = -i_c2c * 1e3
let idd_tspc8_ma = -i_tspc * 1e3
let idd_ma = idd_buf_ma + idd_div2_ma + idd_c2c_ma + idd_tspc8_ma

echo "f_clk16_mhz = $&f_clk16_mhz"
echo "clk16_ratio = $&clk16_ratio"
echo "buf_swing_vpp = $&buf_swing_vpp"
echo "idd_buf_ma = $&idd_buf_ma"
echo "idd_div2_ma = $&idd_div2_ma"
echo "idd_c2c_ma = $&idd_c2c_ma"
echo "idd_tspc8_ma = $&idd_tspc8_ma"
echo "idd_ma = $&idd_ma"
.endc

.end
