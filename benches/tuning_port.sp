* Cadiq tuning_port: K_VCO(f) from the VC pin against its DC value, 1 kHz to 1 MHz
.param vcx={vc} ten=1n test=0
.include fixture.inc
.include ../spice/cadiq_qvco.spice
.include fm_nodes.inc
.include settle.inc

* Ammeter in the macro's VC lead, between the fixture's node vc and pin 5 of XDUT
.probe i(xdut,5)

.control
set wr_singlescale
set wr_vecnames
.include fm_slopes.inc

.include fm_weights.inc

.include tuning_ac.inc
.endc
.end
