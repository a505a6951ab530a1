* Cadiq count: test-mode count over a 128 ns window, whole macro with the counter
.param vcx={vc} ten=1n test=1
.param twin=40n tlen=128n
.include fixture.inc
.include ../spice/cadiq_qvco.spice
.include cadiq_counter_xspice.inc

* 1 mV charge step across the I tank at the enable edge
Iseed  xdut.tip xdut.tin pulse(0 {seed} {ten} 5p 5p 15p)

* =========================== tester =========================================================
* Reset released after the enable edge, then one window, each through 200 ohm
Vrst   rst_s 0 pwl(0 0 5n 0 5.2n {vdd})
Rrst   rst_s rst_n 200
Vwin   win_s 0 pwl(0 0 {twin} 0 {twin+200p} {vdd} {twin+tlen} {vdd} {twin+tlen+200p} 0)
Rwin   win_s win 200
XCNT   vdd 0 clk16 rst_n win done pass
+      cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9
+      cnt10 cnt11 cnt12 cnt13 cnt14 cnt15 cnt16 cnt17 cnt18 cnt19
+      cadiq_counter_xspice lim_lo=0 lim_hi=1048575

* TSPC stages start from a defined state; their dynamic nodes have no DC path when idle
.ic v(xdut.xtspc.qb1)={vdd} v(xdut.xtspc.qb2)={vdd} v(xdut.xtspc.qb3)={vdd}

.control
set wr_singlescale
set wr_vecnames
option method=gear
save vdd xdut.tip xdut.tin win done cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9
+ cnt10 cnt11 cnt12 cnt13 cnt14 cnt15 cnt16 cnt17 cnt18 cnt19

* Every net of the divide-by-8, for the stress figure
* post.py refuses the record if a terminal's net is missing here.
save clk16 xdut.ck8
+ xdut.xtspc.p1 xdut.xtspc.a1 xdut.xtspc.x1 xdut.xtspc.b1 xdut.xtspc.e1 xdut.xtspc.an1 xdut.xtspc.f1 xdut.xtspc.qb1 xdut.xtspc.q1
+ xdut.xtspc.p2 xdut.xtspc.a2 xdut.xtspc.x2 xdut.xtspc.b2 xdut.xtspc.e2 xdut.xtspc.an2 xdut.xtspc.f2 xdut.xtspc.qb2 xdut.xtspc.q2
+ xdut.xtspc.p3 xdut.xtspc.a3 xdut.xtspc.x3 xdut.xtspc.b3 xdut.xtspc.e3 xdut.xtspc.an3 xdut.xtspc.f3 xdut.xtspc.qb3

* A 4 ps step moves the frequency 0.07 % and the TSPC stress 5 mV against a 2 ps step (tt, Vc = 0.2 V),
* and the window's count by its quantisation, in half the time
tran 4p 200n
let tip = v(xdut.tip)
let tin = v(xdut.tin)
wrdata count.dat vdd tip tin win done cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9
+ cnt10 cnt11 cnt12 cnt13 cnt14 cnt15 cnt16 cnt17 cnt18 cnt19 clk16 xdut.ck8
+ xdut.xtspc.p1 xdut.xtspc.a1 xdut.xtspc.x1 xdut.xtspc.b1 xdut.xtspc.e1 xdut.xtspc.an1 xdut.xtspc.f1 xdut.xtspc.qb1 xdut.xtspc.q1
+ xdut.xtspc.p2 xdut.xtspc.a2 xdut.xtspc.x2 xdut.xtspc.b2 xdut.xtspc.e2 xdut.xtspc.an2 xdut.xtspc.f2 xdut.xtspc.qb2 xdut.xtspc.q2
+ xdut.xtspc.p3 xdut.xtspc.a3 xdut.xtspc.x3 xdut.xtspc.b3 xdut.xtspc.e3 xdut.xtspc.an3 xdut.xtspc.f3 xdut.xtspc.qb3
.endc
.end
