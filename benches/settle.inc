* ------------------------------------------------------------------------------------------
* settle.inc: varactor taps and gates held at their DC bias until thold
* ------------------------------------------------------------------------------------------
* A settled tank is the product's state: no DC current flows in a gate resistor, so each gate's
* mean equals its DC bias. The benches reach that state at once by holding every tap and gate
* at its own operating-point voltage, through a damped choke that leaves the RF swing alone,
* from just after the operating point until thold, before the measurement window. The hold is
* off at the operating point, so the sampled value is the network's own bias. The including deck
* sets thold: 55 ns after an enable edge at 1 ns, 20 ns from the enabled operating point.

.subckt settle node lchoke=10u rdamp=1k rshunt=100k
Esense sense  0     node   0  1
Rcopy  sense  held  1e9
Ccopy  held   0     1
* The conductance rises and falls over 0.5 ns in half cosines: an ideal switch stalled the
* time step as it closed, and so did the breakpoint at a PWL corner (design notes 7.3)
Bctl   control 0    V = 0.25 * (1 - cos(pi * min(max(time / 500p, 0), 1)))
+                       * (1 + cos(pi * min(max((time - {thold}) / 500p, 0), 1)))
Bhold  0      choke I = v(control) * (v(held) - v(choke)) / {rdamp}
Lhold  choke  node  {lchoke}
Rshunt choke  node  {rshunt}
.ends settle

* =========================== tuning port and taps ==========================================
* VC too, as the PLL's loop filter holds it: the enable edge kicks it through the compensation
* capacitors, and the fixture's loop filter alone recovers in microseconds
XSVC   vc                    settle lchoke=100n rdamp=50 rshunt=1k
* These nodes are RF grounds and carry the enable kick, so their holds are stiff
XSVB1  xdut.xcore.vb1        settle lchoke=100n rdamp=50 rshunt=1k
XSVB2  xdut.xcore.vb2        settle lchoke=100n rdamp=50 rshunt=1k

* =========================== gates =========================================================
* A gate follows its tap within tens of nanoseconds through its own resistor, so its hold is
* soft and keeps the RF swing free
XSG1PI xdut.xcore.xci_vg1p   settle
XSG1NI xdut.xcore.xci_vg1n   settle
XSG2PI xdut.xcore.xci_vg2p   settle
XSG2NI xdut.xcore.xci_vg2n   settle
XSG1PQ xdut.xcore.xcq_vg1p   settle
XSG1NQ xdut.xcore.xcq_vg1n   settle
XSG2PQ xdut.xcore.xcq_vg2p   settle
XSG2NQ xdut.xcore.xcq_vg2n   settle

* =========================== tail gate lines ===============================================
* The bypass lets go of the tail gates about 40 ns after the enable edge, and their 1 Mohm
* filters then recover what is left in microseconds; the tank common mode would follow, and
* through the coupling capacitors every gate
XSPBCF xdut.xcore.pbcf       settle lchoke=100n rdamp=50 rshunt=1k
XSPGF  xdut.xcore.pgf        settle lchoke=100n rdamp=50 rshunt=1k
