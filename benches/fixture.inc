* ------------------------------------------------------------------------------------------
* fixture.inc: supplies, reference, tuning port and loads around the macro
* ------------------------------------------------------------------------------------------
* The including deck sets ten (enable edge, s), test (TEST_EN level, 0 or 1) and vcx (Vc).
* iref_dc and seed (the start-up kick, 75 uA for 20 ps, 1.5 fC or 1 mV on the tank) may be overridden.
.param iref_dc=50u seed=75u

* =========================== supply ========================================================
Vsup   vdd_s 0    {vdd}
Rsup   vdd_s vdd  0.1
Csup   vdd   0    1n

* =========================== reference current =============================================
* 50 uA from a PMOS mirror, as a bandgap's output stage would give it
Iref0  irp   0    {iref_dc}
XMIR1  irp   irp  vdd vdd  sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIR2  iref  irp  vdd vdd  sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* =========================== tuning port ===================================================
* Loop-filter impedance: 10 kohm series, 200 pF main and 20 pF ripple capacitor
Vtune  vc_s  0    {vcx}
Rlf1   vc_s  vcm  10k
Clf1   vcm   0    200p
Rlf2   vcm   vc   1k
Clf2   vc    0    20p

* =========================== enables =======================================================
* 200 ps edges through 200 ohm, as from a pad driver
Ven    en_s  0    pwl(0 0 {ten} 0 {ten+200p} {vdd})
Ren    en_s  en   200
Vtest  ts_s  0    {test*vdd}
Rtest  ts_s  ten_pin 200

* =========================== macro =========================================================
XDUT   vdd 0 en ten_pin vc iref loip loin loqp loqn clk16 cadiq_qvco

* =========================== loads =========================================================
* Each LO pin drives two gates of a passive mixer's switch quad
XMXI1  0 loip 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMXI2  0 loip 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMXI3  0 loin 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMXI4  0 loin 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMXQ1  0 loqp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMXQ2  0 loqp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMXQ3  0 loqn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMXQ4  0 loqn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* The counter's clock pin: a sky130_fd_sc_hd clock buffer input, plus wire
XMCKN  ckb clk16 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCKP  ckb clk16 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Cck    clk16 0 10f
