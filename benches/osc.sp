* Cadiq osc: steady swing, device stress and gate settling at one Vc
.param vcx={vc} ten=1n test=0
.include fixture.inc
.include ../spice/cadiq_qvco.spice

* 1 mV charge step across the I tank at the enable edge
Iseed  xdut.tip xdut.tin pulse(0 {seed} {ten} 5p 5p 15p)

.control
set wr_singlescale
set wr_vecnames
option method=gear

* Varactor gates' DC bias before the enable edge
set gates = ( xci_vg1p xci_vg1n xci_vg2p xci_vg2n xcq_vg1p xcq_vg1n xcq_vg2p xcq_vg2n )
op
let bias = vector(8)
let k = 0
foreach gate $gates
  let bias[k] = v(xdut.xcore.{$gate})
  let k = k + 1
end

save all
tran 2p 55n 47n

let tip = v(xdut.tip)
let tin = v(xdut.tin)
let tqp = v(xdut.tqp)
let tqn = v(xdut.tqn)

* Gate settling: largest mean offset of a varactor gate over the window from its own DC bias
* before the enable edge. The gates and taps recover only through their resistors, in
* microseconds, so a large offset means the figures above were taken on an unsettled tank.
let gate_offset_mv = 0
let k = 0
foreach gate $gates
  meas tran window_mean avg v(xdut.xcore.{$gate})
  let offset = 1000 * abs(window_mean - op1.bias[k])
  let k = k + 1
  if offset > gate_offset_mv
    let gate_offset_mv = offset
  end
end
echo "gate_offset_mv = $&gate_offset_mv"

wrdata osc.dat all
.endc
.end
