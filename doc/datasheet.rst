=====================================
Cadiq 2.4 GHz quadrature VCO datasheet
=====================================

1 Overview
==========

Cadiq is a 2.4 GHz LC quadrature VCO hard macro on SKY130, built from 1.8 V devices, for the
radio of a wireless microcontroller. Two complementary cross-coupled cores are locked in
quadrature by NMOS coupling pairs (k = 1.0), and I leads Q by 90 degrees. Each core runs from a
split PMOS tail. A fixed mirror sets 1.0 mA, and a feedback source, driven by the tuning voltage
through an on-chip RC low-pass and a degenerated transconductor, adds 0.4 of it at the bottom of
the band, where the tank's parallel resistance is lowest, and falls to 0.22 of it from Vc = 1 V
up, which keeps the Leeson estimate of the phase noise at 1 MHz nearly flat across tuning
(pn_spread in the electrical table).

Each tank node carries two varactor slices (inversion-mode pfet_01v8, n-well on VDD) on two taps
that I and Q share. CML buffers drive the LO outputs into a passive mixer's switch quad. In test
mode a CML divide-by-2, a CML-to-CMOS converter and a TSPC divide-by-8 make f/16, and a
SystemVerilog counter counts it over a window supplied by the tester and compares the count with
two limit words. The two 3 nH coils (Q = 12 at 2.4 GHz) lie outside the macro.

::

   VC ──┬── taps VB1, VB2 ─► varactor slices        RC low-pass ─► transconductor ─► feedback tails
        │
   IREF ─► cadiq_bias ── PBC, NBF, ENB ─► filters ─► cadiq_core: I core ◄─ k = 1.0 ─► Q core
   EN ───►    │   │                                   TIP TIN            TQP TQN ◄── coils, off-macro
   TEST_EN ─► │   └─ NBB ─► cadiq_buf ◄─ TIP TIN         cadiq_buf ◄─ TQP TQN
              │               └─► LOIP LOIN                └─► LOQP LOQN
              └─ NBD ─► cadiq_div2 (live, on I)         cadiq_div2 (dummy, on Q)
                             └─► cadiq_c2c ─► cadiq_tspc8 ─► CLK16 ─► cadiq_counter

The core cell is drawn and measures 77,523 um2. Every figure in this datasheet names the run that
made it. Unless a figure says otherwise, the core is simulated as the extraction of its layout
(capacitance only) and the other blocks as schematics with estimated wire loads.

.. figure:: layout.png
   :width: 60 %

   Drawn core, from ``make layout-png``.

2 Pins
======

The macro's pins are listed in the following table.

========= ========= =================================================================================
Pin       Direction Function
========= ========= =================================================================================
VDD       supply    1.7 to 1.9 V; the varactor wells sit on it, so its noise at 1 MHz must be low (section 6)
VSS       supply    ground
EN        in        macro enable, active high; from 20 us after VDD and IREF are up, the cores start within 50 ns of its rising edge; never tied high (section 8)
TEST_EN   in        test path enable (divider chain and CLK16), active high, acts only with EN high
VC        in        tuning voltage, 0.2 to 1.6 V in use, 0 to 1.7 V without overstress; under 1 uA DC load, about 20 pF (section 8)
IREF      in        50 uA reference current, sunk by the macro
TIP, TIN  inout     I tank, to the I coil (3 nH differential)
TQP, TQN  inout     Q tank, to the Q coil
LOIP/N    out       I LO output, differential, into a passive mixer's gates
LOQP/N    out       Q LO output, 90 degrees behind I
CLK16     out       f/16 in test mode, CMOS levels, to the counter's clock pin
========= ========= =================================================================================

The counter (``rtl/cadiq_counter.sv``) is placed in the digital domain of the radio and has the
pins below.

=================== ========= =======================================================================
Pin                 Direction Function
=================== ========= =======================================================================
clk16               in        CLK16 of the macro
rst_n               in        asynchronous assert, release synchronised to clk16
window              in        tester window, asynchronous, two-stage synchroniser
lim_lo, lim_hi      in        20-bit limit words, static during a window
count[19:0]         out       clk16 edges while the synchronised window was high, saturating at all ones
done                out       one clk16 period after the synchronised window falls, cleared when it rises
pass                out       registered with done: lim_lo <= count <= lim_hi
=================== ========= =======================================================================

3 Operating conditions
======================

The macro is specified over the conditions below, with no trim. The five sign-off corners cross
the transistors' process with the MIM capacitance (11.5 % in area) and the poly resistor sheet
(14 %) so that each tuning edge meets its worst case.

======== ======= ====== ======== ============ ============ ==============================================
Corner   Process VDD    Temp     Resistors    MIM          Purpose
======== ======= ====== ======== ============ ============ ==============================================
tt       tt      1.8 V  27 C     typical      typical      typical figures
ss_cold  ss      1.7 V  -40 C    high         high         headroom; top of the band
ss_hot   ss      1.7 V  85 C     low          low          least gain, slowest divider; bottom of the band
ff_cold  ff      1.9 V  -40 C    low          low          largest swing and device stress
ff_hot   ff      1.9 V  85 C     high         high         top of the band, hot
======== ======= ====== ======== ============ ============ ==============================================

Each LO pin drives two gates of a passive mixer's switch quad (nfet_01v8, W = 10 um), and CLK16
drives a clock buffer input of the standard cells. VC is driven through a loop filter (10 kohm,
200 pF and 20 pF in the benches). EN and TEST_EN come with 200 ps edges.

4 Electrical characteristics
============================

The table below gives the least, the typical (tt, at the row's binding point) and the largest
figure of every row over the corners and conditions at which the sign-off judges it. Rows of
the specification judged at tt only show one corner. Figures come from the clean-clone run of
.ci/run named in the caption: the core as its extraction, the other blocks as schematics.
Phase-noise rows (phase_noise, pn_spread, pn_total, agreement) come from the model, which takes
its parameters from simulations at the same corner.

.. include:: results/electrical.rst

Notes on the table:

- The quadrature error (quad_error) is judged at tt with 30 mismatch samples. At ss_cold and
  ff_hot, ``make quad-corners`` recorded 3 sigma ranges within 5 degrees at ss_cold, Vc = 1.6 V
  and ff_hot, Vc = 0.2 V, but -5.19 to 5.80 degrees at ss_cold, Vc = 0.2 V and -6.88 to 7.51
  degrees at ff_hot, Vc = 1.6 V, on the circuit of commit affba1f, before the tuning port was
  reworked; it has not been run since (section 9).
- At the enable edge the test divider's tail nodes (test mode) and the LO buffers' input gates
  rise briefly above 1.98 V at the fast corners; the stress rows hold in steady oscillation, the
  specification's condition.
- Phase noise is an estimate. ngspice has no periodic noise analysis, so the noise factor comes
  from quasi-static .noise runs at forced tank phases, and the FM part from .noise at the enabled
  operating point times slopes measured by transient. See the characterisation notes, sections
  on the phase-noise model and the FM check.

5 Typical curves
================

Each plot is drawn by ``make plots`` from a record in ``doc/results/``, which names the make
target and commit that wrote it.

.. figure:: tuning-curve.png

   Tuning curve at the five corners, with the slope of each 0.1 V step (``make tuning-curve``).

.. figure:: phase-noise.png

   Phase noise at 1 MHz across tuning at tt, Leeson estimate as drawn and with the feedback tails held off, and FM part (``make split-tail``).

.. figure:: swing-tuning.png

   Differential tank swing across tuning at the five corners (``make swing-tuning``).

.. figure:: startup-envelope.png

   I tank envelope from the enable edge at tt, both Vc ends (``make startup-envelope``).

.. figure:: quad-error.png

   Quadrature error of 30 mismatch samples at ss_cold and ff_hot, both Vc ends
   (``make quad-corners``).

6 Supply pushing and supply noise
=================================

The varactors' n-wells sit on VDD, so a supply step moves every varactor's V_SG unless its gate
follows. ``make pushing`` steps VDD by 50 mV at tt, once fast (the taps, tail gates and varactor
gates then follow only through their MIMs, as at 1 MHz) and once settled. The table gives both
figures and the supply noise density at 1 MHz that keeps the supply's FM term at -114 dBc/Hz,
10 dB under the phase-noise limit, from L = S_v K^2 / (2 f_m^2) (circuit of commit affba1f,
extracted core).

====== ========= ============= ============== =====================
Vc (V) f (GHz)   Fast (MHz/V)  Settled (MHz/V) Supply noise (nV/rtHz)
====== ========= ============= ============== =====================
0.2    2.221     -97           -98            29.1
0.4    2.251     -192          -195           14.7
0.6    2.305     -338          -326           8.3
0.8    2.381     -491          -430           5.7
1.0    2.472     -594          -472           4.7
1.2    2.561     -605          -434           4.7
1.4    2.634     -531          -340           5.3
1.6    2.684     -394          -214           7.2
====== ========= ============= ============== =====================

.. figure:: pushing.png

   Supply pushing across tuning at tt (``make pushing``).

The supply must therefore carry under 4.7 nV/rtHz at 1 MHz in the middle of the band, which
calls for a dedicated low-noise regulator with its own output filter.

7 Test mode and counter timing
==============================

With EN and TEST_EN high, CLK16 runs at f/16, 139 to 168 MHz over the band. The counter counts
the clk16 edges while its synchronised window is high, so a window of length T reads
f T / 16 within one count. The sign-off's count row checks this over a 128 ns window with the
whole macro as transistors and the counter cosimulated (Verilator through d_cosim). A longer
window sets the resolution: 16 / T, or 16 kHz for a 1 ms window, and the 20-bit count saturates
beyond about 6.2 ms at the top of the band.

The window is asynchronous to clk16 and passes a two-stage synchroniser, so the count starts two
to three clk16 periods after the window's rising edge and ends likewise after its falling edge.
done rises one clk16 period after the synchronised fall, with pass registered beside it. The
window must stay low for at least three clk16 periods between windows. A window's rise clears
done, pass and the count, so windows can follow each other without a reset. rst_n clears every
output at once, and its release is synchronised.

The counter goes through the stock OpenROAD flow on sky130hd with a 5.0 ns clock, a 5 % derate
and the kit's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners. The flow
figures are in the electrical table (setup_slack, hold_slack and routed).

8 Tuning port, enable and power-up
==================================

VC drives the varactor taps through compensated dividers (a MIM across each upper tap resistor)
and 2 and 6 kohm gate resistors, so a PLL can close around the macro. The fm bench's AC runs
weight the paths from VC to each slice's gates and to the tail line by the slopes of its own
transients and sum them into K_VCO(f)/K_VCO(0). From 1 kHz to 1 MHz its magnitude stays within
1 dB of its DC value at every corner and at Vc = 0.2 to 1.6 V in 0.2 V steps, except at ss_cold
and Vc = 1.4 and 1.6 V (+1.45 and -2.17 dB), where the tuning curve flattens and folds and a
near-zero K_VCO magnifies the taps' residual shelf; its lag stays at 7.1 degrees or less
everywhere. VC's input capacitance, with the loop filter's 20 pF outside the macro not counted,
is 16.8 to 23.7 pF over the corners and Vc, and its DC load under 1 uA (rehearsal of .ci/run on a
clean clone of commit 6830790). At tt and Vc = 0.9 V a 1 MHz tone on VC modulated the running
tank within 0.29 dB and 0.02 degrees of the AC figure (``make tuning-tone``, recorded with the
earlier slope runs; characterisation section 16).

After a real enable edge the frequency starts low and creeps up as the taps recover the charge
that the edge kicked into the gates through their coupling MIMs, with a time constant near
30 us. At Vc = 0.9 V on the schematic it is 9.6 MHz low 60 ns after the edge at tt and 35.6 MHz
low at ss_cold, 5.0 and 18.1 MHz low after 10 us, and within 100 kHz of its settled value after
121 us at tt and 177 us at ss_cold (``make enable-settling`` on commit 9b1e5ee, characterisation
section 17). A PLL closed around the macro tracks the drift through VC; the figures in section 4
are taken on a settled tank.

The start-up row holds with VDD, IREF and VC settled and EN low beforehand. While EN is low the
tail gates are tied to their diodes, so after power-up they settle with the reference filter.
With VDD and IREF rising from 0 V in 20 ns, VC held by the loop filter and EN low, an enable edge
20 or 30 us later starts the cores within the row's 50 ns at every corner and both Vc ends
(project row startup_powerup in the electrical table). EN must therefore stay low for at least
20 us after VDD and IREF are up. With the edge at 10 us the start takes up to 56.4 ns (ff_hot,
Vc = 0.2 V), and at 5 us the cores at tt, ss_cold and ff_hot do not start within 68 ns
(``make power-up-early``). EN must not be tied high. The bypass timer then runs out during the
supply ramp and the tail gates relax through their 1 Mohm filters. At tt a 1 mV kick 20 us
after the ramp does not start the cores, one at 40 us starts them at Vc = 1.6 V only, and one
at 60 us at both ends (``make power-up-tied``, both on commit 9b1e5ee, characterisation
section 18).

9 Known limits
==============

The items below are open in the sign-off's pending list, each with its measured figure.

.. include:: results/known-limits.rst
