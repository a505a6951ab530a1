* Cadiq c2c: converter from a div2 output, running and disabled
*------------------------------------------------------------------------------
* c2c.sp
* CML-to-CMOS converter toggle, delay and idle current
*------------------------------------------------------------------------------

.include ../spice/cadiq_c2c.spice
.include ../spice/cadiq_tspc8.spice

* Stimulus
* fin_ghz is the LO frequency, so the converter runs at half of it. The div2
* output is a sine of div_pk per side below VDD behind its 880 Ohm loads.
.param fin_ghz = 2.9
.param div_pk  = 0.22
.param div_r   = 880
.param en      = 1
.csparam vmid    = {vdd / 2}
.csparam supply  = {vdd}
.csparam fin_ghz = {fin_ghz}
.csparam t_run   = {4n + 12 / (fin_ghz * 1e9)}

* Supplies
VC2C  VDD_C2C  0 {vdd}
VTSPC VDD_TSPC 0 {vdd}
VBIAS VDD_BIAS 0 {vdd}

* Bias diode, one unit
* The feed follows en, so NB rests at VSS while disabled, as the bias block holds it.
VEN   ENS 0 {en * vdd}
RNB   ENS NB {(vdd - 0.84) / 50u}
XDNB  NB  NB 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Divider outputs
* While disabled the div2 carries no current and both outputs rest at VDD.
VDP   DSP 0 sin({vdd - en * div_pk} {en * div_pk} {fin_ghz * 0.5e9} 0 0 0)
VDN   DSN 0 sin({vdd - en * div_pk} {en * div_pk} {fin_ghz * 0.5e9} 0 0 180)
RDP   DSP DIP {div_r}
RDN   DSN DIN {div_r}
CWDP  DIP 0 2f
CWDN  DIN 0 2f

* Converter and its load
XC2C  VDD_C2C  0 DIP DIN CK8 NB cadiq_c2c
XTSPC VDD_TSPC 0 CK8 CLK16      cadiq_tspc8
CWCK8 CK8 0 5f

* TSPC start
* Each stage starts with QB high, the state its keeper holds at rest.
.ic v(xtspc.qb1)={vdd} v(xtspc.qb2)={vdd} v(xtspc.qb3)={vdd}

.control
set num_threads=1
save v(dip) v(din) v(ck8) i(vc2c)

* Running
tran 2p $&t_run 0 5p
let vin = v(dip) - v(din)
meas tran t1 when v(ck8)=$&vmid rise=2 td=4n
meas tran t5 when v(ck8)=$&vmid rise=6 td=4n
meas tran tf when v(ck8)=$&vmid fall=1 td=$&t1
let ck8_ratio = 4 / (t5 - t1) * 2 / (fin_ghz * 1e9)
let duty_pct = 100 * (tf - t1) * (fin_ghz * 0.5e9)
meas tran ck8_min min v(ck8) from=$&t1 to=$&t5
meas tran ck8_max max v(ck8) from=$&t1 to=$&t5
let low_pct = 100 * ck8_min / supply
let high_pct = 100 * ck8_max / supply

* Delay from the input crossing to the CK8 edge, both directions
meas tran tin_r when vin=0 rise=3 td=4n
meas tran tout_r when v(ck8)=$&vmid rise=1 td=$&tin_r
meas tran tin_f when vin=0 fall=3 td=4n
meas tran tout_f when v(ck8)=$&vmid fall=1 td=$&tin_f
let delay_rise_ps = (tout_r - tin_r) * 1e12
let delay_fall_ps = (tout_f - tin_f) * 1e12
meas tran i_run avg i(vc2c) from=$&t1 to=$&t5
let idd_ma = -i_run * 1e3

echo "ck8_ratio = $&ck8_ratio"
echo "duty_pct = $&duty_pct"
echo "low_pct = $&low_pct"
echo "high_pct = $&high_pct"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "idd_ma = $&idd_ma"

* Disabled
* Idle current comes from a transient, because a failed operating point turns
* silently into one.
alterparam en = 0
reset
tran 10p 20n
meas tran i_off avg i(vc2c) from=10n to=20n
meas tran ck8_off max v(ck8) from=10n to=20n
let idd_off_ua = -i_off * 1e6
echo "idd_off_ua = $&idd_off_ua"
echo "ck8_off_v = $&ck8_off"
.endc

.end
