*------------------------------------------------------------------------------
* cadiq_tspc8.spice
* TSPC divide-by-8, three ripple stages
*------------------------------------------------------------------------------

.subckt cadiq_tspc8 VDD VSS CK OUT

* Each stage is a positive-edge TSPC flip-flop with QB fed back to D. A plain
* TSPC stage let its floating nodes be kicked 0.2 to 0.3 V beyond the rails by
* the edges of the devices that drive them, past the 1.98 V device limit at ff.
* The stages below hold each node that would float at the rail it rests on, and
* load the rest with MOS capacitors, at the cost of speed: stage 1 still toggles
* at 3.7 GHz of LO at ss, 85 C, against 2.9 GHz needed.

* Stage 1, CK to Q1
* First stage
* A follows QB while the clock is low. While it is high, A is held low through
* XM103 and XM105 whenever B is still high, because a floating A was kicked
* below VSS by the QB and clock edges. XM103 blocks the hold once B has fallen.
XM101  P1   QB1  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XM102  A1   CK   P1   VDD  sky130_fd_pr__pfet_01v8 w=1.4  l=0.15 nf=1 ad=0.406  as=0.406  pd=3.38  ps=3.38
XM103  A1   B1   X1   VSS  sky130_fd_pr__nfet_01v8 w=0.8  l=0.15 nf=1 ad=0.232  as=0.232  pd=2.18  ps=2.18
XM104  X1   QB1  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8  l=0.15 nf=1 ad=0.232  as=0.232  pd=2.18  ps=2.18
XM105  X1   CK   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2.3  l=0.15 nf=1 ad=0.667  as=0.667  pd=5.18  ps=5.18

* Second stage
* B is precharged while the clock is low. XM107 keeps it at VDD while A is low,
* which stops the clock's rising edge from kicking B above VDD. E is tied to VSS
* through XM112 while A is low, for the same reason at the falling edge.
XM106  B1   CK   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.1  l=0.15 nf=1 ad=0.319  as=0.319  pd=2.78  ps=2.78
XM107  B1   A1   VDD  VDD  sky130_fd_pr__pfet_01v8 w=2.4  l=0.15 nf=1 ad=0.696  as=0.696  pd=5.38  ps=5.38
XM108  B1   A1   E1   VSS  sky130_fd_pr__nfet_01v8 w=2.2  l=0.15 nf=1 ad=0.638  as=0.638  pd=4.98  ps=4.98
XM109  E1   CK   VSS  VSS  sky130_fd_pr__nfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
XM110  AN1  A1   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM111  AN1  A1   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM112  E1   AN1  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.1  l=0.15 nf=1 ad=0.319  as=0.319  pd=2.78  ps=2.78

* Third stage and output
* The output inverter is sized for the next stage's clock load. QB has a keeper
* to each rail, so the edges of B and the clock do not leave it beyond them.
XM113  QB1  B1   VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XM114  QB1  CK   F1   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XM115  F1   B1   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2.2  l=0.15 nf=1 ad=0.638  as=0.638  pd=4.98  ps=4.98
XM116  Q1   QB1  VSS  VSS  sky130_fd_pr__nfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
XM117  Q1   QB1  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08  ps=5.08
XM118  QB1  Q1   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM119  QB1  Q1   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* Node capacitors
* MOS capacitors on every node that floats, sized for the charge that the clock
* and data edges inject there at ff; stages 2 and 3 run slower and carry more.
XM120  VSS  A1   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.6  l=1    nf=1 ad=0.174  as=0.174  pd=1.78  ps=1.78
XM121  VDD  A1   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.6  l=1    nf=1 ad=0.174  as=0.174  pd=1.78  ps=1.78
XM122  VSS  P1   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2.35 l=1.2  nf=1 ad=0.6815 as=0.6815 pd=5.28  ps=5.28
XM123  VDD  E1   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.3  l=1    nf=1 ad=0.377  as=0.377  pd=3.18  ps=3.18
XM124  VSS  QB1  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8  l=0.6  nf=1 ad=0.232  as=0.232  pd=2.18  ps=2.18
XM125  VDD  QB1  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.8  l=0.6  nf=1 ad=0.232  as=0.232  pd=2.18  ps=2.18

* Stage 2, Q1 to Q2
* First stage
XM201  P2   QB2  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XM202  A2   Q1   P2   VDD  sky130_fd_pr__pfet_01v8 w=1.4  l=0.15 nf=1 ad=0.406  as=0.406  pd=3.38  ps=3.38
XM203  A2   B2   X2   VSS  sky130_fd_pr__nfet_01v8 w=0.8  l=0.15 nf=1 ad=0.232  as=0.232  pd=2.18  ps=2.18
XM204  X2   QB2  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8  l=0.15 nf=1 ad=0.232  as=0.232  pd=2.18  ps=2.18
XM205  X2   Q1   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2.3  l=0.15 nf=1 ad=0.667  as=0.667  pd=5.18  ps=5.18

* Second stage
XM206  B2   Q1   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.1  l=0.15 nf=1 ad=0.319  as=0.319  pd=2.78  ps=2.78
XM207  B2   A2   VDD  VDD  sky130_fd_pr__pfet_01v8 w=2.4  l=0.15 nf=1 ad=0.696  as=0.696  pd=5.38  ps=5.38
XM208  B2   A2   E2   VSS  sky130_fd_pr__nfet_01v8 w=2.2  l=0.15 nf=1 ad=0.638  as=0.638  pd=4.98  ps=4.98
XM209  E2   Q1   VSS  VSS  sky130_fd_pr__nfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
XM210  AN2  A2   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM211  AN2  A2   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM212  E2   AN2  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.1  l=0.15 nf=1 ad=0.319  as=0.319  pd=2.78  ps=2.78

* Third stage and output
XM213  QB2  B2   VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XM214  QB2  Q1   F2   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XM215  F2   B2   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2.2  l=0.15 nf=1 ad=0.638  as=0.638  pd=4.98  ps=4.98
XM216  Q2   QB2  VSS  VSS  sky130_fd_pr__nfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
XM217  Q2   QB2  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08  ps=5.08
XM218  QB2  Q2   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM219  QB2  Q2   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* Node capacitors
XM220  VSS  A2   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.95 l=1    nf=1 ad=0.2755 as=0.2755 pd=2.48  ps=2.48
XM221  VDD  A2   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.95 l=1    nf=1 ad=0.2755 as=0.2755 pd=2.48  ps=2.48
XM222  VSS  P2   VSS  VSS  sky130_fd_pr__nfet_01v8 w=3.65 l=1.2  nf=1 ad=1.058  as=1.058  pd=7.88  ps=7.88
XM223  VDD  E2   VDD  VDD  sky130_fd_pr__pfet_01v8 w=2.05 l=1    nf=1 ad=0.5945 as=0.5945 pd=4.68  ps=4.68
XM224  VSS  QB2  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.25 l=0.6  nf=1 ad=0.3625 as=0.3625 pd=3.08  ps=3.08
XM225  VDD  QB2  VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.25 l=0.6  nf=1 ad=0.3625 as=0.3625 pd=3.08  ps=3.08

* Stage 3, Q2 to OUT
* First stage
XM301  P3   QB3  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XM302  A3   Q2   P3   VDD  sky130_fd_pr__pfet_01v8 w=1.4  l=0.15 nf=1 ad=0.406  as=0.406  pd=3.38  ps=3.38
XM303  A3   B3   X3   VSS  sky130_fd_pr__nfet_01v8 w=0.8  l=0.15 nf=1 ad=0.232  as=0.232  pd=2.18  ps=2.18
XM304  X3   QB3  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8  l=0.15 nf=1 ad=0.232  as=0.232  pd=2.18  ps=2.18
XM305  X3   Q2   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2.3  l=0.15 nf=1 ad=0.667  as=0.667  pd=5.18  ps=5.18

* Second stage
XM306  B3   Q2   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.1  l=0.15 nf=1 ad=0.319  as=0.319  pd=2.78  ps=2.78
XM307  B3   A3   VDD  VDD  sky130_fd_pr__pfet_01v8 w=2.4  l=0.15 nf=1 ad=0.696  as=0.696  pd=5.38  ps=5.38
XM308  B3   A3   E3   VSS  sky130_fd_pr__nfet_01v8 w=2.2  l=0.15 nf=1 ad=0.638  as=0.638  pd=4.98  ps=4.98
XM309  E3   Q2   VSS  VSS  sky130_fd_pr__nfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
XM310  AN3  A3   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM311  AN3  A3   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM312  E3   AN3  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.1  l=0.15 nf=1 ad=0.319  as=0.319  pd=2.78  ps=2.78

* Third stage and output
XM313  QB3  B3   VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XM314  QB3  Q2   F3   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XM315  F3   B3   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2.2  l=0.15 nf=1 ad=0.638  as=0.638  pd=4.98  ps=4.98
XM316  OUT  QB3  VSS  VSS  sky130_fd_pr__nfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
XM317  OUT  QB3  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08  ps=5.08
XM318  QB3  OUT  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM319  QB3  OUT  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* Node capacitors
XM320  VSS  A3   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.95 l=1    nf=1 ad=0.2755 as=0.2755 pd=2.48  ps=2.48
XM321  VDD  A3   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.95 l=1    nf=1 ad=0.2755 as=0.2755 pd=2.48  ps=2.48
XM322  VSS  P3   VSS  VSS  sky130_fd_pr__nfet_01v8 w=3.65 l=1.2  nf=1 ad=1.058  as=1.058  pd=7.88  ps=7.88
XM323  VDD  E3   VDD  VDD  sky130_fd_pr__pfet_01v8 w=2.05 l=1    nf=1 ad=0.5945 as=0.5945 pd=4.68  ps=4.68
XM324  VSS  QB3  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.25 l=0.6  nf=1 ad=0.3625 as=0.3625 pd=3.08  ps=3.08
XM325  VDD  QB3  VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.25 l=0.6  nf=1 ad=0.3625 as=0.3625 pd=3.08  ps=3.08

.ends cadiq_tspc8
