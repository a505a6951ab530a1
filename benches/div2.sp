* Cadiq div2: CML divide-by-2 from a buffer output
*------------------------------------------------------------------------------
* div2.sp
* Divide-by-2 toggle, output swing and supply current
*------------------------------------------------------------------------------

.include ../spice/cadiq_div2.spice

* Stimulus
* The LO buffer output is a sine of lo_pk per side below VDD behind its 300 Ohm
* loads, with the mixer quad on the same lines.
.param fin_ghz = 2.9
.param lo_pk   = 0.25
.param lo_r    = 300
.csparam vmid    = {vdd / 2}
.csparam fin_ghz = {fin_ghz}
.csparam t_run   = {3n + 14 / (fin_ghz * 1e9)}

* Supplies
VDIV  VDD_DIV  0 {vdd}
VBIAS VDD_BIAS 0 {vdd}

* Bias diode, one unit
RNBD  VDD_BIAS NBD {(vdd - 0.84) / 50u}
XDNBD NBD NBD 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Buffer outputs
VLP   LSP 0 sin({vdd - lo_pk} {lo_pk} {fin_ghz * 1e9} 0 0 0)
VLN   LSN 0 sin({vdd - lo_pk} {lo_pk} {fin_ghz * 1e9} 0 0 180)
RLP   LSP LOIP {lo_r}
RLN   LSN LOIN {lo_r}
XMXP1 0 LOIP 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMXP2 0 LOIP 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMXN1 0 LOIN 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMXN2 0 LOIN 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
CWLOP LOIP 0 20f
CWLON LOIN 0 20f

* Divider and the converter's input gates
XDIV  VDD_DIV 0 LOIP LOIN DIVP DIVN NBD cadiq_div2
XMDLP 0 DIVP 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDLN 0 DIVN 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Divider start
* The balanced state is an operating point that a noiseless transient can hold
* for good, so the master latch starts from a set state.
.ic v(xdiv.mp)={vdd} v(xdiv.mn)={vdd - 0.4}

.control
set num_threads=1
save v(divp) v(divn) i(vdiv)
tran 1p $&t_run 0 5p

* Output period over four cycles after 3 ns
let out = v(divp) - v(divn)
meas tran t1 when out=0 rise=1 td=3n
meas tran t5 when out=0 rise=5 td=3n
let div_ratio = 4 / (t5 - t1) * 2 / (fin_ghz * 1e9)
meas tran out_max max out from=$&t1 to=$&t5
meas tran out_min min out from=$&t1 to=$&t5
meas tran side_min min v(divp) from=$&t1 to=$&t5
meas tran side_max max v(divp) from=$&t1 to=$&t5
meas tran i_run avg i(vdiv) from=$&t1 to=$&t5
let out_swing_vpp = out_max - out_min
let out_low_v = side_min
let out_high_v = side_max
let idd_ma = -i_run * 1e3
echo "div_ratio = $&div_ratio"
echo "out_swing_vpp = $&out_swing_vpp"
echo "out_low_v = $&out_low_v"
echo "out_high_v = $&out_high_v"
echo "idd_ma = $&idd_ma"
.endc

.end
