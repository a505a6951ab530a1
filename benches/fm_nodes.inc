* ------------------------------------------------------------------------------------------
* fm_nodes.inc: measurement nodes of the FM noise benches
* ------------------------------------------------------------------------------------------
* Behavioural sources read the macro's nets and load none of them. They exist only in the
* benches, so that .noise, .ac and the transients see sums of nodes with their correlations.

* =========================== varactor gates and taps =======================================
* Every varactor gate once. Alike varactors move the frequency alike, so the frequency follows
* the mean of their gates, and the bench's K_g is per volt of that mean. Slices of unequal
* slope would each need their own weight in this sum.
Bgate  fm_gate  0  V = (v(xdut.xcore.xci_vg1p) + v(xdut.xcore.xci_vg1n)
+                     + v(xdut.xcore.xcq_vg1p) + v(xdut.xcore.xcq_vg1n)
+                     + v(xdut.xcore.xci_vg2p) + v(xdut.xcore.xci_vg2n)
+                     + v(xdut.xcore.xcq_vg2p) + v(xdut.xcore.xcq_vg2n)) / 8
* Every bias tap once, as a mean
Btap   fm_tap   0  V = (v(xdut.xcore.vb1) + v(xdut.xcore.vb2)) / 2

* =========================== tank and tail bias ============================================
Bcm    fm_cm    0  V = (v(xdut.tip) + v(xdut.tin) + v(xdut.tqp) + v(xdut.tqn)) / 4
Btails fm_tails 0  V = (v(xdut.xcore.xci_tl) + v(xdut.xcore.xcq_tl)) / 2
* Tail current from its two gate lines, weighted by their pull on the tails' common node.
* The weights are set by the deck after its transfer-function runs.
Vwfix  fm_wfix  0  dc 0
Vwfb   fm_wfb   0  dc 0
Btail  fm_tail  0  V = v(fm_wfix) * v(xdut.pbc) + v(fm_wfb) * v(xdut.xcore.pg)
Bsum   fm_sum   0  V = v(fm_gate) + v(fm_tail)

* =========================== injection points ==============================================
Ifix   0 xdut.pbc       dc 0 ac 0
Ifb    0 xdut.xcore.pg  dc 0 ac 0
Itapin 0 xdut.xcore.vb1 dc 0 ac 0

* =========================== start ==========================================================
* 100 mV charge steps on both tanks, I a quarter period ahead of Q, so that the intended
* sequence is running within 10 ns of the enable edge
.param kick=7.5m
Ikicki xdut.tip xdut.tin pulse(0 {kick} {ten}      5p 5p 15p)
Ikickq xdut.tqp xdut.tqn pulse(0 {kick} {ten+100p} 5p 5p 15p)

* Spare input for .noise, which reports output noise only
Vnin   fm_in    0  dc 0 ac 1
Rnin   fm_in    0  1k
