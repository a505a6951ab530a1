* ------------------------------------------------------------------------------------------
* cadiq_qvco.spice: Cadiq top level, QVCO with LO buffers and test divider
* ------------------------------------------------------------------------------------------
.include cadiq_ind.spice

.subckt cadiq_qvco VDD VSS EN TEST_EN VC IREF LOIP LOIN LOQP LOQN CLK16

XBIAS  VDD VSS IREF EN TEST_EN PBC NBF ENB NBB NBD   cadiq_bias
XCORE  VDD VSS ENB VC PBC NBF TIP TIN TQP TQN        cadiq_core

* =========================== tank coils ====================================================
XLI    TIP  TIN  cadiq_ind
XLQ    TQP  TQN  cadiq_ind
* Estimated load of the leads from the core's tank pins to the off-core coils
CWTIP  TIP  VSS  150f
CWTIN  TIN  VSS  150f
CWTQP  TQP  VSS  150f
CWTQN  TQN  VSS  150f

* =========================== LO buffers ====================================================
XBUFI  VDD VSS TIP TIN LOIP LOIN NBB                 cadiq_buf
XBUFQ  VDD VSS TQP TQN LOQP LOQN NBB                 cadiq_buf

* =========================== test divider ==================================================
XDIVI  VDD VSS LOIP LOIN DIP DIN NBD                 cadiq_div2
* Dummy on Q keeps the two buffers' loads equal in both modes
XDIVQ  VDD VSS LOQP LOQN DQP DQN NBD                 cadiq_div2
XC2C   VDD VSS DIP DIN CK8 NBD                       cadiq_c2c
XTSPC  VDD VSS CK8 CLK16                             cadiq_tspc8

* Estimated wire loads before layout: LO routes to the pins and the divider, bias lines
CWLIP  LOIP VSS 20f
CWLIN  LOIN VSS 20f
CWLQP  LOQP VSS 20f
CWLQN  LOQN VSS 20f
CWNBB  NBB  VSS 10f
CWNBD  NBD  VSS 10f
CWCK8  CK8  VSS 5f

* Dummy divider outputs see the converter's input gates
XMDLP  VSS  DQP  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDLN  VSS  DQN  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends cadiq_qvco
