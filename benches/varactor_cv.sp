* Cadiq varactor_cv: C-V and channel Q of the varactor finger at three lengths

* Ten 4 um fingers at each length, source, drain and well on VDD, as in the slices
Vsup   vdd  0  {vdd}
Vgate  gate 0  0
XML50  vdd gate vdd vdd  sky130_fd_pr__pfet_01v8 w=40 l=0.5  nf=10 ad=5.8 as=5.8 pd=42.9 ps=42.9
XML35  vdd gate vdd vdd  sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=10 ad=5.8 as=5.8 pd=42.9 ps=42.9
XML25  vdd gate vdd vdd  sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=10 ad=5.8 as=5.8 pd=42.9 ps=42.9

.control
save gate @m.xml50.msky130_fd_pr__pfet_01v8[cgg] @m.xml35.msky130_fd_pr__pfet_01v8[cgg] @m.xml25.msky130_fd_pr__pfet_01v8[cgg]
+ @m.xml50.msky130_fd_pr__pfet_01v8[gds] @m.xml35.msky130_fd_pr__pfet_01v8[gds] @m.xml25.msky130_fd_pr__pfet_01v8[gds]
+ @m.xml50.msky130_fd_pr__pfet_01v8[vgsteff] @m.xml35.msky130_fd_pr__pfet_01v8[vgsteff] @m.xml25.msky130_fd_pr__pfet_01v8[vgsteff]
let row = @vsup[dc]
set vdd_row = "$&row"
dc vgate 0 $vdd_row 0.01

* V_SG runs from VDD down to 0 along the sweep
let vsg = $vdd_row - v(gate)
let omega = 2 * pi * 2.5e9

* Capacitance ratio over the whole gate range
let ratio_xml50 = vecmax(@m.xml50.msky130_fd_pr__pfet_01v8[cgg]) / vecmin(@m.xml50.msky130_fd_pr__pfet_01v8[cgg])
echo "ratio_xml50 = $&ratio_xml50"
let ratio_xml35 = vecmax(@m.xml35.msky130_fd_pr__pfet_01v8[cgg]) / vecmin(@m.xml35.msky130_fd_pr__pfet_01v8[cgg])
echo "ratio_xml35 = $&ratio_xml35"
let ratio_xml25 = vecmax(@m.xml25.msky130_fd_pr__pfet_01v8[cgg]) / vecmin(@m.xml25.msky130_fd_pr__pfet_01v8[cgg])
echo "ratio_xml25 = $&ratio_xml25"

* Channel Q in strong inversion, V_SG = 1.3 V (slice 1 at Vc = 0.2 V), from the model's own
* channel conductance at V_DS = 0: Q = 12 g / (w C)
let q_xml50 = 12 * @m.xml50.msky130_fd_pr__pfet_01v8[gds] / (omega * @m.xml50.msky130_fd_pr__pfet_01v8[cgg])
meas dc q_channel_xml50 find q_xml50 when vsg = 1.3
meas dc vov_xml50 find @m.xml50.msky130_fd_pr__pfet_01v8[vgsteff] when vsg = 1.3
meas dc cgg_xml50 find @m.xml50.msky130_fd_pr__pfet_01v8[cgg] when vsg = 1.3
let q_xml35 = 12 * @m.xml35.msky130_fd_pr__pfet_01v8[gds] / (omega * @m.xml35.msky130_fd_pr__pfet_01v8[cgg])
meas dc q_channel_xml35 find q_xml35 when vsg = 1.3
meas dc vov_xml35 find @m.xml35.msky130_fd_pr__pfet_01v8[vgsteff] when vsg = 1.3
meas dc cgg_xml35 find @m.xml35.msky130_fd_pr__pfet_01v8[cgg] when vsg = 1.3
let q_xml25 = 12 * @m.xml25.msky130_fd_pr__pfet_01v8[gds] / (omega * @m.xml25.msky130_fd_pr__pfet_01v8[cgg])
meas dc q_channel_xml25 find q_xml25 when vsg = 1.3
meas dc vov_xml25 find @m.xml25.msky130_fd_pr__pfet_01v8[vgsteff] when vsg = 1.3
meas dc cgg_xml25 find @m.xml25.msky130_fd_pr__pfet_01v8[cgg] when vsg = 1.3
.endc
.end
