* Cadiq supply: whole-macro current in test mode at one Vc
.param vcx={vc} ten=1n test=1
.include fixture.inc
.include ../spice/cadiq_qvco.spice

Iseed  xdut.tip xdut.tin pulse(0 {seed} {ten} 5p 5p 15p)

* TSPC stages start from a defined state; their dynamic nodes have no DC path when idle
.ic v(xdut.xtspc.qb1)={vdd} v(xdut.xtspc.qb2)={vdd} v(xdut.xtspc.qb3)={vdd}

.control
option method=gear
save vsup#branch
tran 2p 68n 60n
meas tran isup avg vsup#branch from=60n to=68n

* No figure at all unless current flows out of the supply, so a failed measure is never a zero
if isup < 0
  let idd_ma = -isup * 1000
  echo "idd_ma = $&idd_ma"
end
.endc
.end
