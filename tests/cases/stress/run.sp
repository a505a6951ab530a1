* two-level stress case
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.param vdd=1.8
.include cells.spice

Vdd vdd 0 {vdd}
XDUT vdd 0 tip tin cadiq_pair
* outside the macro, must not count
Xload hot tip 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Vhot hot 0 3.0

.control
set wr_singlescale
set wr_vecnames
tran 10p 20n
wrdata osc.dat vdd v(tip) v(tin) v(xdut.xhalf.mid) xdut.xhalf.tail hot
.endc
.end
