*------------------------------------------------------------------------------
* cadiq_div2.spice
* CML master-slave divide-by-2
*------------------------------------------------------------------------------

.subckt cadiq_div2 VDD VSS CKP CKN OUTP OUTN NB

* Master, transparent while CKP is high
* Track pair, 6 um: loads the slave lightly, toggles up to 4.5 GHz at ss_hot
XM1  MP   OUTN SM   VSS sky130_fd_pr__nfet_01v8_lvt w=6  l=0.15 nf=2  ad=0.87 as=1.74 pd=6.58  ps=13.16
XM2  MN   OUTP SM   VSS sky130_fd_pr__nfet_01v8_lvt w=6  l=0.15 nf=2  ad=0.87 as=1.74 pd=6.58  ps=13.16
* Hold pair, 10 um: loop gain above 1 at half the tail current, so the latch
* keeps its state through the balanced clock of the first cycle
XM3  MP   MN   HM   VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2  ad=1.45 as=2.9  pd=10.58 ps=21.16
XM4  MN   MP   HM   VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2  ad=1.45 as=2.9  pd=10.58 ps=21.16
* Clock pair, 8 um: steers 0.6 mA in triode with the clock near VDD
XM5  SM   CKP  TM   VSS sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2  ad=1.16 as=2.32 pd=8.58  ps=17.16
XM6  HM   CKN  TM   VSS sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2  ad=1.16 as=2.32 pd=8.58  ps=17.16
* Tail, 12 units for 0.6 mA
XM7  TM   NB   VSS  VSS sky130_fd_pr__nfet_01v8     w=48 l=0.5  nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
* 880 Ohm: 0.53 V per side
XR1  VDD  MP   VSS sky130_fd_pr__res_high_po w=1.41 l=2.6
XR2  VDD  MN   VSS sky130_fd_pr__res_high_po w=1.41 l=2.6

* Slave, transparent while CKN is high
XM8  OUTP MP   SS   VSS sky130_fd_pr__nfet_01v8_lvt w=6  l=0.15 nf=2  ad=0.87 as=1.74 pd=6.58  ps=13.16
XM9  OUTN MN   SS   VSS sky130_fd_pr__nfet_01v8_lvt w=6  l=0.15 nf=2  ad=0.87 as=1.74 pd=6.58  ps=13.16
XM10 OUTP OUTN HS   VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2  ad=1.45 as=2.9  pd=10.58 ps=21.16
XM11 OUTN OUTP HS   VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2  ad=1.45 as=2.9  pd=10.58 ps=21.16
XM12 SS   CKN  TS   VSS sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2  ad=1.16 as=2.32 pd=8.58  ps=17.16
XM13 HS   CKP  TS   VSS sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2  ad=1.16 as=2.32 pd=8.58  ps=17.16
XM14 TS   NB   VSS  VSS sky130_fd_pr__nfet_01v8     w=48 l=0.5  nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XR3  VDD  OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=2.6
XR4  VDD  OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=2.6

* Wire loads
CWMP MP   VSS 2f
CWMN MN   VSS 2f

.ends cadiq_div2
