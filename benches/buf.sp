* Cadiq buf: LO buffer swing into the mixer load, and its input capacitance
*------------------------------------------------------------------------------
* buf.sp
* LO swing, supply current and tank-side input capacitance
*------------------------------------------------------------------------------

.include ../spice/cadiq_buf.spice
.include ../spice/cadiq_div2.spice

* Stimulus
* tank_r is half the tank's 477 Ohm parallel resistance, one per node.
.param fin_ghz = 2.4
.param tank_dc = 0.6
.param tank_pk = 0.3
.param tank_r  = 240
.param en      = 1
.csparam fin_ghz = {fin_ghz}
.csparam f_hz    = {fin_ghz * 1e9}
.csparam t_run   = {3n + 12 / (fin_ghz * 1e9)}
.csparam t_meas  = {3n + 4 / (fin_ghz * 1e9)}

* Supplies
VBUF  VDD_BUF 0 {vdd}
VDIV  VDD_DIV 0 {vdd}
VBIAS VDD_BIAS 0 {vdd}

* Bias diodes, one unit each
* The buffer's feed follows en, so NB rests at VSS while disabled.
VEN   ENS 0 {en * vdd}
RNBB  ENS NBB {(vdd - 0.84) / 50u}
RNBD  VDD_BIAS NBD {(vdd - 0.84) / 50u}
XDNBB NBB NBB 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDNBD NBD NBD 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Tank nodes, driven in antiphase for the AC sweep too
* While disabled the tank rests at its common mode.
VTP   TANKP 0 dc {tank_dc} ac 1     sin({tank_dc} {en * tank_pk} {fin_ghz * 1e9} 0 0 0)
VTN   TANKN 0 dc {tank_dc} ac 1 180 sin({tank_dc} {en * tank_pk} {fin_ghz * 1e9} 0 0 180)
RTP   TANKP TP {tank_r}
RTN   TANKN TN {tank_r}
VIP   TP TIP 0
VIN   TN TIN 0

* Buffer and its loads
XBUF  VDD_BUF 0 TIP  TIN  LOIP LOIN NBB cadiq_buf
XDIV  VDD_DIV 0 LOIP LOIN DIVP DIVN NBD cadiq_div2
XMDLP 0 DIVP 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDLN 0 DIVN 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Mixer switch quad
XMXP1 0 LOIP 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMXP2 0 LOIP 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMXN1 0 LOIN 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMXN2 0 LOIN 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* Wire loads
CWLOP LOIP 0 20f
CWLON LOIN 0 20f

* Divider start
.ic v(xdiv.mp)={vdd} v(xdiv.mn)={vdd - 0.4}

.control
set num_threads=1
save v(tip) v(tin) v(loip) v(loin) i(vbuf) i(vip)

* Input capacitance per tank node, running
ac lin 1 $&f_hz $&f_hz
let c_in = imag(i(vip) / v(tip)) / (2 * pi * frequency)
let c_in_ff = c_in * 1e15
echo "c_in_ff = $&c_in_ff"

* LO swing over four cycles after 3 ns
tran 1p $&t_run 0 5p
let lo = v(loip) - v(loin)
meas tran lo_max max lo from=$&t_meas to=$&t_run
meas tran lo_min min lo from=$&t_meas to=$&t_run
meas tran cm_max max v(loip) from=$&t_meas to=$&t_run
meas tran cm_min min v(loip) from=$&t_meas to=$&t_run
meas tran i_run avg i(vbuf) from=$&t_meas to=$&t_run
let lo_swing_vpp = lo_max - lo_min
let lo_high_v = cm_max
let lo_low_v = cm_min
let idd_ma = -i_run * 1e3
echo "lo_swing_vpp = $&lo_swing_vpp"
echo "lo_high_v = $&lo_high_v"
echo "lo_low_v = $&lo_low_v"
echo "idd_ma = $&idd_ma"

* Input capacitance per tank node, disabled
alterparam en = 0
reset
ac lin 1 $&f_hz $&f_hz
let c_off = imag(i(vip) / v(tip)) / (2 * pi * frequency)
let c_in_off_ff = c_off * 1e15
echo "c_in_off_ff = $&c_in_off_ff"

* Idle current, from a transient
tran 10p 20n
meas tran i_off avg i(vbuf) from=10n to=20n
let idd_off_ua = -i_off * 1e6
echo "idd_off_ua = $&idd_off_ua"
.endc

.end
