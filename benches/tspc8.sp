* Cadiq tspc8: TSPC divide-by-8 from the converter's output stage
*------------------------------------------------------------------------------
* tspc8.sp
* Divide-by-8 toggle into the counter clock pin
*------------------------------------------------------------------------------

.include ../spice/cadiq_tspc8.spice

* Stimulus
* fin_ghz is the LO frequency, so the clock runs at half of it. The clock comes
* through the converter's two output inverters from 60 ps edges.
.param fin_ghz = 2.9
.csparam vmid    = {vdd / 2}
.csparam fin_ghz = {fin_ghz}
.csparam t_run   = {3n + 8 * 5 * 2 / (fin_ghz * 1e9)}

* Supplies
VTSPC VDD_TSPC 0 {vdd}
VDRV  VDD_DRV  0 {vdd}

* Clock driver
VCK   CKS 0 pulse(0 {vdd} 0 60p 60p {1 / (fin_ghz * 1e9) - 60p} {2 / (fin_ghz * 1e9)})
XMDN1 CKY CKS 0       0       sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMDP1 CKY CKS VDD_DRV VDD_DRV sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
XMDN2 CK8 CKY 0       0       sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMDP2 CK8 CKY VDD_DRV VDD_DRV sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
CWCK8 CK8 0 5f

* Divider and the counter clock pin
XTSPC VDD_TSPC 0 CK8 CLK16 cadiq_tspc8
XMCKN CKB CLK16 0        0        sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCKP CKB CLK16 VDD_TSPC VDD_TSPC sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
CCK   CLK16 0 10f

* TSPC start
* Each stage starts with QB high, the state its keeper holds at rest.
.ic v(xtspc.qb1)={vdd} v(xtspc.qb2)={vdd} v(xtspc.qb3)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ck8) v(clk16) i(vtspc) vdd_tspc
+ xtspc.p1 xtspc.a1 xtspc.x1 xtspc.b1 xtspc.e1 xtspc.an1 xtspc.f1 xtspc.qb1 xtspc.q1
+ xtspc.p2 xtspc.a2 xtspc.x2 xtspc.b2 xtspc.e2 xtspc.an2 xtspc.f2 xtspc.qb2 xtspc.q2
+ xtspc.p3 xtspc.a3 xtspc.x3 xtspc.b3 xtspc.e3 xtspc.an3 xtspc.f3 xtspc.qb3
tran 2p $&t_run 0 5p
wrdata tspc8.dat vdd_tspc ck8 clk16
+ xtspc.p1 xtspc.a1 xtspc.x1 xtspc.b1 xtspc.e1 xtspc.an1 xtspc.f1 xtspc.qb1 xtspc.q1
+ xtspc.p2 xtspc.a2 xtspc.x2 xtspc.b2 xtspc.e2 xtspc.an2 xtspc.f2 xtspc.qb2 xtspc.q2
+ xtspc.p3 xtspc.a3 xtspc.x3 xtspc.b3 xtspc.e3 xtspc.an3 xtspc.f3 xtspc.qb3

* Output period over three cycles after 3 ns
meas tran t1 when v(clk16)=$&vmid rise=1 td=3n
meas tran t4 when v(clk16)=$&vmid rise=4 td=3n
let tspc_ratio = 3 / (t4 - t1) * 16 / (fin_ghz * 1e9)
meas tran clk16_min min v(clk16) from=$&t1 to=$&t4
meas tran clk16_max max v(clk16) from=$&t1 to=$&t4
meas tran i_run avg i(vtspc) from=$&t1 to=$&t4
let idd_ma = -i_run * 1e3
echo "tspc_ratio = $&tspc_ratio"
echo "clk16_low_v = $&clk16_min"
echo "clk16_high_v = $&clk16_max"
echo "idd_ma = $&idd_ma"
.endc

.end
