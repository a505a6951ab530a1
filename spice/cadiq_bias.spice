* ------------------------------------------------------------------------------------------
* cadiq_bias.spice: reference mirror and enable logic
* ------------------------------------------------------------------------------------------

.subckt cadiq_bias VDD VSS IREF EN TEST_EN PBC NBF ENB NBB NBD

* =========================== reference =====================================================
* IREF (50 uA) into one unit diode; every NMOS current source is a whole number of units
XMREF  IREF IREF VSS  VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.5  nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
* Bias line filter, corner 71 kHz (93 kHz at the low resistor and cap corner), keeps reference
* noise out of the tails. NBF only drives gates, and stays biased while disabled.
XRNF   IREF NBF  VSS  sky130_fd_pr__res_high_po    w=0.35 l=602
XCNF   NBF  VSS       sky130_fd_pr__cap_mim_m3_1   w=44.7 l=44.7

* =========================== PMOS tail bias ================================================
* PBC diode carries four units, 200 uA; the core tails are 5 of it. The large diode keeps its own
* noise low and recovers PBC quickly from the enable edge. PBC stays biased while disabled, so
* the tails need no slew at the enable edge.
XMPM   PBC  NBF  VSS  VSS  sky130_fd_pr__nfet_01v8     w=16   l=0.5  nf=4  ad=3.48 as=4.64 pd=25.16 ps=33.74
XMPD   SPD  PBC  VDD  VDD  sky130_fd_pr__pfet_01v8     w=160  l=1    nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
* Replica of a tail switch at one fifth of its width
XMPS   PBC  VSS  SPD  VDD  sky130_fd_pr__pfet_01v8     w=16   l=0.15 nf=2  ad=2.32 as=4.64 pd=17.16 ps=34.32
XCPB   PBC  VDD       sky130_fd_pr__cap_mim_m3_1   w=70   l=70

* =========================== enable logic ==================================================
XMI1P  ENB  EN   VDD  VDD  sky130_fd_pr__pfet_01v8     w=8    l=0.15 nf=2  ad=1.16 as=2.32 pd=8.58 ps=17.16
XMI1N  ENB  EN   VSS  VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.15 nf=2  ad=0.58 as=1.16 pd=4.58 ps=9.16
* Test path runs only with the macro enabled
XMNAP1 TSB  EN   VDD  VDD  sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNAP2 TSB  TEST_EN VDD VDD sky130_fd_pr__pfet_01v8    w=2    l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNAN1 TSB  EN   TSM  VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNAN2 TSM  TEST_EN VSS VSS sky130_fd_pr__nfet_01v8    w=2    l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58

* =========================== gated NMOS bias lines =========================================
* Each line has its own diode at two units, fed from PBC through a switch, so it charges the
* block tails it serves within about 10 ns of the enable edge. Held at VSS while off.
XMBF   SBF  PBC  VDD  VDD  sky130_fd_pr__pfet_01v8     w=80   l=1    nf=8  ad=11.6 as=14.5 pd=82.3 ps=102.9
XMBS   NBB  ENB  SBF  VDD  sky130_fd_pr__pfet_01v8     w=8    l=0.15 nf=2  ad=1.16 as=2.32 pd=8.58 ps=17.16
XMBD   NBB  NBB  VSS  VSS  sky130_fd_pr__nfet_01v8     w=8    l=0.5  nf=2  ad=1.16 as=2.32 pd=8.58 ps=17.16
XMBOF  NBB  ENB  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
* Divider chain: NBD in test mode only
XMDF   SDF  PBC  VDD  VDD  sky130_fd_pr__pfet_01v8     w=80   l=1    nf=8  ad=11.6 as=14.5 pd=82.3 ps=102.9
XMDS   NBD  TSB  SDF  VDD  sky130_fd_pr__pfet_01v8     w=8    l=0.15 nf=2  ad=1.16 as=2.32 pd=8.58 ps=17.16
XMDD   NBD  NBD  VSS  VSS  sky130_fd_pr__nfet_01v8     w=8    l=0.5  nf=2  ad=1.16 as=2.32 pd=8.58 ps=17.16
XMDOF  NBD  TSB  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends cadiq_bias
