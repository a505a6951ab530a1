* cells of the stress case

.subckt cadiq_half vdd vss in out
XM2 mid in tail vss sky130_fd_pr__nfet_01v8_lvt
+ w = 4 l = 0.15  $ continuation with spaced parameters
+ ad=1.16 as=1.16 pd=9.16 ps=9.16
XR1 VDD OUT VSS sky130_fd_pr__res_high_po_0p35 l=3.5
XC1 mid out sky130_fd_pr__cap_mim_m3_1 W=10 L=10 ; top plate on mid
R2 mid vdd 10k
.ends cadiq_half

.SUBCKT cadiq_pair VDD VSS TIP TIN
XM1 TIP TIN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhalf vdd vss tin tip cadiq_half
C1 tip 0 2f
.ENDS cadiq_pair
