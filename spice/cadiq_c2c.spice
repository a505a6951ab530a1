*------------------------------------------------------------------------------
* cadiq_c2c.spice
* CML-to-CMOS converter, mirrored push-pull stage
*------------------------------------------------------------------------------

.subckt cadiq_c2c VDD VSS INP INN OUT NB

* Input pair
* lvt, 4 um: stays saturated with its gate at VDD and its drain one diode down
XM1  DA   INP  TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
XM2  DB   INN  TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
* Tail, 4 units for 0.2 mA
XM3  TAIL NB   VSS  VSS sky130_fd_pr__nfet_01v8     w=16   l=0.5  nf=4 ad=2.32   as=3.48   pd=17.16 ps=25.74

* PMOS diodes and 1:1 mirrors
* The input common mode sits near VDD, so the diodes are wide lvt devices that
* hold DA and DB above the tail node at ss and -40 C.
XM4  DA   DA   SP   VDD sky130_fd_pr__pfet_01v8_lvt w=20   l=0.35 nf=4 ad=2.9    as=4.35   pd=21.16 ps=31.74
XM5  DB   DB   SP   VDD sky130_fd_pr__pfet_01v8_lvt w=20   l=0.35 nf=4 ad=2.9    as=4.35   pd=21.16 ps=31.74
XM6  X    DA   SP   VDD sky130_fd_pr__pfet_01v8_lvt w=20   l=0.35 nf=4 ad=2.9    as=4.35   pd=21.16 ps=31.74
XM7  DN   DB   SP   VDD sky130_fd_pr__pfet_01v8_lvt w=20   l=0.35 nf=4 ad=2.9    as=4.35   pd=21.16 ps=31.74

* NMOS mirror to the pull-down, 4 um: sinks 0.2 mA from a small DN node
XM8  DN   DN   VSS  VSS sky130_fd_pr__nfet_01v8     w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
XM9  X    DN   VSS  VSS sky130_fd_pr__nfet_01v8     w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58

* Supply switch
* A disabled diode has no current and so no V_SG, and the two lvt mirror outputs
* then leak several uA at ff and 85 C. The four PMOS therefore take their
* sources from SP, which a standard-vt switch cuts from VDD while NB is low.
XM15 SP   OFF  VDD  VDD sky130_fd_pr__pfet_01v8     w=40   l=0.15 nf=8 ad=5.8    as=7.25   pd=42.32 ps=52.9

* Enable sense
* NB is the only enable the block receives. A one-unit device on it pulls OFF
* low against a weak PMOS, which draws current only while NB is high.
XM16 OFF  NB   VSS  VSS sky130_fd_pr__nfet_01v8     w=4    l=0.5  nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
XM17 OFF  VSS  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* Keeper
* A weak pull-down (12 to 16 uA) holds X low while NB is at VSS, so OUT rests at
* VSS and the TSPC chain stops.
XM10 X    VDD  VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* Output inverters
* Small first stage to load X lightly, second sized for the TSPC clock input
XM11 Y    X    VSS  VSS sky130_fd_pr__nfet_01v8     w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XM12 Y    X    VDD  VDD sky130_fd_pr__pfet_01v8     w=1.28 l=0.15 nf=1 ad=0.3712 as=0.3712 pd=3.14  ps=3.14
XM13 OUT  Y    VSS  VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XM14 OUT  Y    VDD  VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58

.ends cadiq_c2c
