* Cadiq tank_ac: parallel resistance and resonance of the I tank at one Vc
.param vcx={vc} ten=1 test=0
.include fixture.inc
.include ../spice/cadiq_qvco.spice

* Differential test current into the I tank. The macro stays disabled, so the cross pairs carry
* no current while the holds keep the tank at its running common mode.
Iac_p  0        xdut.tip dc 0 ac 1
Iac_n  xdut.tin 0        dc 0 ac 1

.control
op
ac lin 561 1.8e9 3.2e9
let zdiff = mag(v(xdut.tip) - v(xdut.tin))
let zphase = ph(v(xdut.tip) - v(xdut.tin))
meas ac f0 when zphase=0
meas ac rp find zdiff when zphase=0
let rp_ohm = rp
let f0_ghz = f0 / 1e9
echo "rp_ohm = $&rp_ohm"
echo "f0_ghz = $&f0_ghz"
.endc
.end
