* ------------------------------------------------------------------------------------------
* fm_nodes.inc: measurement nodes of the FM noise benches
* ------------------------------------------------------------------------------------------
* Behavioural sources read the macro's nets and load none of them. They exist only in the
* benches, so that .noise, .ac and the transients see sums of nodes with their correlations.

* =========================== varactor gates and taps =======================================
* The two slices move the frequency by unequal slopes, so each slice's gates are averaged
* on their own. Alike gates within a slice move the frequency alike.
Bg1    fm_g1    0  V = (v(xdut.xcore.xci_vg1p) + v(xdut.xcore.xci_vg1n)
+                     + v(xdut.xcore.xcq_vg1p) + v(xdut.xcore.xcq_vg1n)) / 4
Bg2    fm_g2    0  V = (v(xdut.xcore.xci_vg2p) + v(xdut.xcore.xci_vg2n)
+                     + v(xdut.xcore.xcq_vg2p) + v(xdut.xcore.xcq_vg2n)) / 4
Bvb1   fm_vb1   0  V = v(xdut.xcore.vb1)
Bvb2   fm_vb2   0  V = v(xdut.xcore.vb2)

* =========================== tank and tail bias ============================================
Bcm    fm_cm    0  V = (v(xdut.tip) + v(xdut.tin) + v(xdut.tqp) + v(xdut.tqn)) / 4
Btails fm_tails 0  V = (v(xdut.xcore.xci_tl) + v(xdut.xcore.xcq_tl)) / 2
* Tail current from the two filtered gate lines at the tails, weighted by their pull on the
* tails' common node. The weights are set by the deck after its transfer-function runs.
Vwfix  fm_wfix  0  dc 0
Vwfb   fm_wfb   0  dc 0
Btail  fm_tail  0  V = v(fm_wfix) * v(xdut.xcore.pbcf) + v(fm_wfb) * v(xdut.xcore.pgf)

* Pairwise sums, whose noise gives the cross-spectra. The bias lines reach the gates through
* the reference tap as well as through the tails, so each slice's cross-spectrum with the tail
* bias is needed whole: the sums with fm_quad, the tail bias turned 90 degrees at 1 MHz by an
* inductor, give its imaginary part.
.param quad_gm=1m quad_l={1 / (2 * 3.14159265358979 * 1meg * quad_gm)}
Gquad  0        fm_quad  fm_tail 0  {quad_gm}
Lquad  fm_quad  0        {quad_l}
Bg12   fm_g12   0  V = v(fm_g1) + v(fm_g2)
Bg1x   fm_g1x   0  V = v(fm_g1) + v(fm_tail)
Bg2x   fm_g2x   0  V = v(fm_g2) + v(fm_tail)
Bg1q   fm_g1q   0  V = v(fm_g1) + v(fm_quad)
Bg2q   fm_g2q   0  V = v(fm_g2) + v(fm_quad)

* =========================== injection points ==============================================
* Ivb2 also carries the DC current of the bench's small-slice step.
Ifix   0 xdut.xcore.pbcf dc 0 ac 0
Ifb    0 xdut.xcore.pgf  dc 0 ac 0
Ivb1   0 xdut.xcore.vb1  dc 0 ac 0
Ivb2   0 xdut.xcore.vb2  dc 0 ac 0

* =========================== start ==========================================================
* 100 mV charge steps on both tanks, I a quarter period ahead of Q, so that the intended
* sequence is running within 10 ns of the enable edge
.param kick=7.5m
Ikicki xdut.tip xdut.tin pulse(0 {kick} {ten}      5p 5p 15p)
Ikickq xdut.tqp xdut.tqn pulse(0 {kick} {ten+100p} 5p 5p 15p)

* Spare input for .noise, which reports output noise only
Vnin   fm_in    0  dc 0 ac 1
Rnin   fm_in    0  1k
