*------------------------------------------------------------------------------
* cadiq_buf.spice
* CML LO buffer with AC-coupled NMOS input pair
*------------------------------------------------------------------------------

.subckt cadiq_buf VDD VSS INP INN OUTP OUTN NB

* Input coupling
* The tank sits near 0.6 V, which leaves no headroom for a tailed NMOS pair, so
* each input is AC-coupled and its gate is biased from GATE, near VDD - 0.48 V.
* 200 fF against the 11 fF gate, so 95 % of the tank swing reaches the pair
XCP  INP  GP   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCN  INN  GN   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 29 kOhm, a 30 MHz corner and under 1 % of the tank loss
XRGP GP   GATE VSS sky130_fd_pr__res_high_po w=0.35 l=28
XRGN GN   GATE VSS sky130_fd_pr__res_high_po w=0.35 l=28

* Gate bias
* One unit through XRB and the feed switch, 9.7 kOhm together, sets GATE. The top
* tank swing at ff_cold then peaks on the gates about 30 mV under the 1.98 V limit.
XRB  TOP  GATE VSS sky130_fd_pr__res_high_po w=0.35 l=8.6
XMB  GATE NB   VSS  VSS sky130_fd_pr__nfet_01v8     w=4   l=0.5  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58

* Bias feed
* A gate resting at VDD is kicked above it at the enable edge, by the tank's
* common-mode step through XCP and by the tail turning on, and a gate resting at
* VSS swings below it while the tank grows. XMTP therefore opens while NB is low,
* and a weak leg holds TOP near its running level instead: an lvt diode from VDD
* into a long PMOS whose gate is NB. Both are PMOS, so the rest level tracks the
* running one within 0.15 V at every corner, for at most 1.2 uA.
XMTP TOP  OFF  VDD  VDD sky130_fd_pr__pfet_01v8     w=16  l=0.15 nf=4  ad=2.32  as=3.48  pd=17.16 ps=25.74
XMRD TOP  TOP  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRS VSS  NB   TOP  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=4   nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Enable sense
* NB is the only enable the block receives. A half-unit device on it pulls OFF
* low against a PMOS whose gate is NB too, so the pull-up is strong only while
* NB is low. OFF then rises within a few ns of the disable edge, before the
* gates have moved far toward VDD, and a quick re-enable finds them at rest.
XMS  OFF  NB   VSS  VSS sky130_fd_pr__nfet_01v8     w=2   l=0.5  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMK  OFF  NB   VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=1   nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Input pair
* lvt, 16 um: fully switched by 0.27 V peak at the gate, tail kept above 0.3 V
XM1  OUTN GP   TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=16  l=0.15 nf=4  ad=2.32  as=3.48  pd=17.16 ps=25.74
XM2  OUTP GN   TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=16  l=0.15 nf=4  ad=2.32  as=3.48  pd=17.16 ps=25.74

* Tail, 40 units for 2.0 mA
XMT  TAIL NB   VSS  VSS sky130_fd_pr__nfet_01v8     w=160 l=0.5  nf=40 ad=23.2  as=24.36 pd=171.6 ps=180.2

* Loads
* 300 Ohm: 0.6 V per side, pole near 6 GHz with the mixer quad and div2 clock
XRLP VDD  OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=4
XRLN VDD  OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=4

.ends cadiq_buf
