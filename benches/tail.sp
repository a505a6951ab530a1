* Cadiq tail: tail headroom and K_I at one Vc, probing devices of the schematic
.param vcx={vc} ten=1n test=0
.include fixture.inc
.include ../spice/cadiq_qvco.spice

* 1 mV charge step across the I tank at the enable edge
Iseed  xdut.tip xdut.tin pulse(0 {seed} {ten} 5p 5p 15p)

.control
option method=gear
save xdut.tip xdut.tin
+ @m.xdut.xcore.xmtf_i.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xmtf_i.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xmtb_i.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xmtb_i.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xmtf_q.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xmtf_q.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xmtb_q.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xmtb_q.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xmtf_i.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xmtb_i.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xmtf_q.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xmtb_q.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xmkp_i.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xmnp_i.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xcore.xmpp_i.msky130_fd_pr__pfet_01v8_lvt[id]
tran 2p 55n 47n

* Tail headroom over the cycle: V_SD - V_dsat, smallest of the four tail devices
let mfi = abs(@m.xdut.xcore.xmtf_i.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmtf_i.msky130_fd_pr__pfet_01v8[vdsat])
let mbi = abs(@m.xdut.xcore.xmtb_i.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmtb_i.msky130_fd_pr__pfet_01v8[vdsat])
let mfq = abs(@m.xdut.xcore.xmtf_q.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmtf_q.msky130_fd_pr__pfet_01v8[vdsat])
let mbq = abs(@m.xdut.xcore.xmtb_q.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmtb_q.msky130_fd_pr__pfet_01v8[vdsat])
meas tran tail_fix_i_v min mfi
meas tran tail_fb_i_v min mbi
meas tran tail_fix_q_v min mfq
meas tran tail_fb_q_v min mbq

* K_I, feedback over fixed tail current
let ifix = -@m.xdut.xcore.xmtf_i.msky130_fd_pr__pfet_01v8[id]
let ifb = -@m.xdut.xcore.xmtb_i.msky130_fd_pr__pfet_01v8[id]
meas tran ifix_avg avg ifix
meas tran ifb_avg avg ifb
let k_i = ifb_avg / ifix_avg
print k_i

.endc
.end
