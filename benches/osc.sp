* Cadiq osc: steady swing, device stress and gate settling at one Vc
.param vcx={vc} ten=1n test=0 thold=55n
.include fixture.inc
.include ../spice/cadiq_qvco.spice
.include settle.inc

* 1 mV charge step across the I tank at the enable edge
Iseed  xdut.tip xdut.tin pulse(0 {seed} {ten} 5p 5p 15p)

.control
set wr_singlescale
set wr_vecnames
option method=gear

* Varactor gates' DC bias before the enable edge, for post.py's gate offset
set gates = ( xci_vg1p xci_vg1n xci_vg2p xci_vg2n xcq_vg1p xcq_vg1n xcq_vg2p xcq_vg2n )
op
echo "* operating point before the enable edge" > gate_bias.txt
foreach gate $gates
  let bias = v(xdut.xcore.{$gate})
  echo "xdut.xcore.$gate = $&bias" >> gate_bias.txt
end

save all
* A 6 ps step reads the swing 0.3 % lower, the stress within 0.2 mV and the gate offset within
* 0.02 mV of a 4 ps step (ss_cold, ff_cold and ff_hot, Vc = 0.2 and 1.6 V)
tran 6p 68n 60n
let tip = v(xdut.tip)
let tin = v(xdut.tin)
let tqp = v(xdut.tqp)
let tqn = v(xdut.tqn)
wrdata osc.dat all
.endc
.end
