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
save all
tran 2p 45n 37n

let tip = v(xdut.tip)
let tin = v(xdut.tin)
let tqp = v(xdut.tqp)
let tqn = v(xdut.tqn)
* Varactor gate bias: mean offset of each gate from the divider tap over the window. The
* gates recover through their resistors after the enable edge; a large offset means the
* figures above were taken before the tank was settled.
meas tran gate_ip avg v(xdut.xcore.xci.vgp)
meas tran gate_in avg v(xdut.xcore.xci.vgn)
meas tran gate_qp avg v(xdut.xcore.xcq.vgp)
meas tran gate_qn avg v(xdut.xcore.xcq.vgn)
meas tran gate_tap avg v(xdut.xcore.vbt)
let gate_offset_mv = 1000 * abs(gate_ip - gate_tap)
if 1000 * abs(gate_in - gate_tap) > gate_offset_mv
  let gate_offset_mv = 1000 * abs(gate_in - gate_tap)
end
if 1000 * abs(gate_qp - gate_tap) > gate_offset_mv
  let gate_offset_mv = 1000 * abs(gate_qp - gate_tap)
end
if 1000 * abs(gate_qn - gate_tap) > gate_offset_mv
  let gate_offset_mv = 1000 * abs(gate_qn - gate_tap)
end
echo "gate_offset_mv = $&gate_offset_mv"

wrdata osc.dat all
.endc
.end
