* Cadiq varactor_q: varactor capacitance and overdrive across Vc, for the slices' Q
.param vcx=0.2 ten=1 test=0
.include fixture.inc
.include ../spice/cadiq_qvco.spice

* Test current into the I tank, for its resonance while held
Iac_p  0        xdut.tip dc 0 ac 1
Iac_n  xdut.tin 0        dc 0 ac 1

* Each slice's device fully inverted, gate on VSS, for its oxide capacitance
XMFULL1  vdd 0 vdd vdd  sky130_fd_pr__pfet_01v8 w=440 l=0.5 nf=110 ad=63.8 as=64.96 pd=471.9 ps=480.5
XMFULL2  vdd 0 vdd vdd  sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=60  ad=34.8 as=35.96 pd=257.4 ps=266.0

.control
set wr_singlescale
set wr_vecnames
let row = @vsup[dc]
set vdd_row = "$&row"
showmod m.xdut.xcore.xmv1p1_i.msky130_fd_pr__pfet_01v8 : u0 ute tnom > varactor_model.txt
echo "# one line per Vc and slice, one tank node; SI units" > varactor_q.txt

foreach vc 0.2 0.55 0.9 1.25 1.6
  * Held tank, macro disabled
  alter ven dc = 0
  alter vtune dc = $vc
  op
  ac lin 561 1.8e9 3.2e9
  let zdiff = v(xdut.tip) - v(xdut.tin)
  wrdata varactor_tank_$vc real(zdiff) imag(zdiff)

  * Enabled point, and 20 mV of Vc either side for the slope of the overdrive
  alter ven dc = $vdd_row
  let value = $vc - 0.02
  alter vtune dc = value
  op
  let g = @m.xdut.xcore.xmv1p1_i.msky130_fd_pr__pfet_01v8[vgs]
  set vgs1_low = "$&g"
  let g = @m.xdut.xcore.xmv1p1_i.msky130_fd_pr__pfet_01v8[vgsteff]
  set vov1_low = "$&g"
  let g = @m.xdut.xcore.xmv2p_i.msky130_fd_pr__pfet_01v8[vgs]
  set vgs2_low = "$&g"
  let g = @m.xdut.xcore.xmv2p_i.msky130_fd_pr__pfet_01v8[vgsteff]
  set vov2_low = "$&g"

  let value = $vc + 0.02
  alter vtune dc = value
  op
  let g = @m.xdut.xcore.xmv1p1_i.msky130_fd_pr__pfet_01v8[vgs]
  set vgs1_high = "$&g"
  let g = @m.xdut.xcore.xmv1p1_i.msky130_fd_pr__pfet_01v8[vgsteff]
  set vov1_high = "$&g"
  let g = @m.xdut.xcore.xmv2p_i.msky130_fd_pr__pfet_01v8[vgs]
  set vgs2_high = "$&g"
  let g = @m.xdut.xcore.xmv2p_i.msky130_fd_pr__pfet_01v8[vgsteff]
  set vov2_high = "$&g"

  alter vtune dc = $vc
  op

  * Slice 1: two halves on each tank node
  let cgate = @m.xdut.xcore.xmv1p1_i.msky130_fd_pr__pfet_01v8[cgg] + @m.xdut.xcore.xmv1p2_i.msky130_fd_pr__pfet_01v8[cgg]
  let cfull = 2 * @m.xmfull1.msky130_fd_pr__pfet_01v8[cgg]
  let fingers = @m.xdut.xcore.xmv1p1_i.msky130_fd_pr__pfet_01v8[nf] + @m.xdut.xcore.xmv1p2_i.msky130_fd_pr__pfet_01v8[nf]
  let width = @m.xdut.xcore.xmv1p1_i.msky130_fd_pr__pfet_01v8[w] / @m.xdut.xcore.xmv1p1_i.msky130_fd_pr__pfet_01v8[nf]
  let length = @m.xdut.xcore.xmv1p1_i.msky130_fd_pr__pfet_01v8[l]
  let vgs = @m.xdut.xcore.xmv1p1_i.msky130_fd_pr__pfet_01v8[vgs]
  let vov = @m.xdut.xcore.xmv1p1_i.msky130_fd_pr__pfet_01v8[vgsteff]
  let conductance = @m.xdut.xcore.xmv1p1_i.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xcore.xmv1p2_i.msky130_fd_pr__pfet_01v8[gds]
  let leff = @m.xdut.xcore.xmv1p1_i.msky130_fd_pr__pfet_01v8[leff]
  let cmim = @c.xdut.xcore.xcc1p_i.c1[capacitance]
  echo "vc=$vc slice=1 cgate=$&cgate cfull=$&cfull cmim=$&cmim fingers=$&fingers width=$&width length=$&length leff=$&leff gds=$&conductance vgs=$&vgs vov=$&vov vgs_low=$vgs1_low vov_low=$vov1_low vgs_high=$vgs1_high vov_high=$vov1_high" >> varactor_q.txt

  * Slice 2: one device on each tank node
  let cgate = @m.xdut.xcore.xmv2p_i.msky130_fd_pr__pfet_01v8[cgg]
  let cfull = @m.xmfull2.msky130_fd_pr__pfet_01v8[cgg]
  let fingers = @m.xdut.xcore.xmv2p_i.msky130_fd_pr__pfet_01v8[nf]
  let width = @m.xdut.xcore.xmv2p_i.msky130_fd_pr__pfet_01v8[w] / @m.xdut.xcore.xmv2p_i.msky130_fd_pr__pfet_01v8[nf]
  let length = @m.xdut.xcore.xmv2p_i.msky130_fd_pr__pfet_01v8[l]
  let vgs = @m.xdut.xcore.xmv2p_i.msky130_fd_pr__pfet_01v8[vgs]
  let vov = @m.xdut.xcore.xmv2p_i.msky130_fd_pr__pfet_01v8[vgsteff]
  let conductance = @m.xdut.xcore.xmv2p_i.msky130_fd_pr__pfet_01v8[gds]
  let leff = @m.xdut.xcore.xmv2p_i.msky130_fd_pr__pfet_01v8[leff]
  let cmim = @c.xdut.xcore.xcc2p_i.c1[capacitance]
  echo "vc=$vc slice=2 cgate=$&cgate cfull=$&cfull cmim=$&cmim fingers=$&fingers width=$&width length=$&length leff=$&leff gds=$&conductance vgs=$&vgs vov=$&vov vgs_low=$vgs2_low vov_low=$vov2_low vgs_high=$vgs2_high vov_high=$vov2_high" >> varactor_q.txt
end
.endc
.end
