* Cadiq push: supply pushing from a fast supply step and from a settled one, at one Vc
.param vcx={vc} ten=1n test=0
.include fixture.inc
.include ../spice/cadiq_qvco.spice
.include fm_nodes.inc

.control
set wr_singlescale
set wr_vecnames
option method=gear
save xdut.tip xdut.tin xdut.tqp xdut.tqn xdut.xcore.fs vdd

let row = @vsup[dc]
set vdd_row = "$&row"
let high = $vdd_row + 0.05
set vdd_high = "$&high"
echo "vdd_step_v = 0.05" > push_step.txt

* =========================== fast step =====================================================
* The supply steps by 50 mV at 66 ns, after the tail-gate bypass has opened at every corner.
* The taps, the filtered tail gates and the varactor gates sit behind microseconds, so over the
* next 10 ns they follow VDD only through their MIMs, as they do at 1 MHz.
alter vsup pwl = [ 0 $vdd_row 66n $vdd_row 66.5n $vdd_high ]
tran 5p 78n 57n
wrdata push_fast.dat v(xdut.tip) v(xdut.tin) v(xdut.tqp) v(xdut.tqn) v(xdut.xcore.fs) v(vdd)

* =========================== settled step ==================================================
alter vsup pwl = [ 0 $vdd_high 1 $vdd_high ]
tran 5p 66n 57n
wrdata push_static.dat v(xdut.tip) v(xdut.tin) v(xdut.tqp) v(xdut.tqn) v(xdut.xcore.fs) v(vdd)
.endc
.end
