=====================
Cadiq design notes
=====================

Each note records a failure met while the first circuit was built, with its cause and the
change that fixed it. Figures come from ``signoff sim signoff/cadiq.toml BENCH --corner tt``
runs unless a note says otherwise.

1 Core and tank
===============

1.1 Swing too small with small cross pairs
-------------------------------------------

The first core (NMOS 12 um, PMOS 24 um, 0.75 mA fixed tail) swung 0.41 Vpp at Vc = 1.6 V
against the 0.6 Vpp limit. The small devices needed a large overdrive, so a 0.4 V swing never
switched the tail current fully, and their output conductance loaded the tank. The cross pairs
were widened to 30 um (NMOS) and 60 um (PMOS) and the fixed tail raised to 1.0 mA, which gave
1.18 to 1.59 Vpp across tuning.

1.2 The lowest tank resistance is at the top of the band
---------------------------------------------------------

The plan put the feedback current at the low-Vc end, where the coil alone has its lowest
parallel resistance. The tank sweep (``make tank-ac``) showed the opposite: the depleted
varactor adds enough loss at Vc = 1.6 V that R_p falls below its value at Vc = 0.2 V. The
transconductor was turned round, so the feedback current now rises with Vc and reaches
K_I = 0.4 at the top, as the specification asks for the end with the lowest R_p.

1.3 Enable edge kicked PBC and slowed start-up
----------------------------------------------

With the enable switches in the tail sources, the sources jumped at the enable edge and pulled
PBC through about 7 pF of tail gate capacitance. PBC then recovered through its 50 uA diode in
about 18 ns, and t90 at Vc = 0.2 V was 36 ns. The switches were moved to the tail drains and
the PBC decoupling raised to 10 pF, which brought t90 to 17 ns.

1.4 Holds swallowed the start-up seed
-------------------------------------

The tank holds (1 um NMOS switches) stayed on for about 100 ps after the enable edge and shorted
most of the 1 mV seed, so start-up began from numerical noise. The holds are now 0.42/2 um
devices of tens of kohm, enough against leakage and negligible against the tank.

1.5 Quadrature error from the coupling resistors
-------------------------------------------------

With 0.35 um wide coupling resistors of about 2 kohm, half of each value was the res_high_po
head, which mismatches by 6.3 % / sqrt(w). The I and Q coupling lags then differed by about a
degree, and the quadrature error sigma at Vc = 0.2 V was 2.7 degrees over 30 samples. Resistors
of 1.41 by 8 um of the same value gave 1.6 degrees.

1.6 Quadrature error from AM-to-PM at the top of the band
---------------------------------------------------------

At Vc = 1.6 V the varactor gates sat on the knee of the C-V curve (V_SG about 0.6 V with a
0.75 divider). Its large-signal capacitance then followed the amplitude, so the 2 % amplitude
spread between the I and Q cores under mismatch moved the two tank frequencies apart, and the
error sigma was 3.5 degrees, with a correlation of 0.93 between amplitude ratio and error. A
larger k did not help, since the error did not come from the tanks' own capacitance mismatch.
The divider ratio was raised to 0.84, which centres the gate swing at the top on the flat
bottom of the C-V curve, and the tank holds were matched to the running common mode (note 1.7).
Together they brought the sigma at Vc = 1.6 V to 1.0 degree.

1.7 Hold level off the running common mode
-------------------------------------------

The first replica diode (3 um at 50 uA) held the disabled tank at 0.71 V, while the oscillating
core settles near 0.58 V at tt. The 0.13 V step at enable reached the varactor gates through the
coupling MIMs and left them 35 to 42 mV below their tap in the osc window, since they recover
only through the divider. The replica is now 24 um at 50 uA, which holds the tank at 0.58 V and
leaves 2.5 to 21.3 mV across the corners (row gate_settled, still open).

1.8 Tuning curve folds back at ss_cold
--------------------------------------

With the 0.84 divider the tuning curve at ss, 1.7 V and -40 C peaks at 2.77 GHz near
Vc = 1.3 V and falls to 2.72 GHz at 1.6 V (``make tuning-curve``), because the gate then sits
0.36 V below a 1.7 V well, past the capacitance minimum, which lies near V_SG = 0.65 V for a cold
slow PMOS. The tuning edges still hold there. Three ratios were run:

.. list-table::
   :header-rows: 1

   * - Ratio
     - Quadrature error at tt, Vc = 1.6 V, sigma (30 samples)
     - ss_cold, f(1.5 V) to f(1.6 V)
     - ff_hot, f at Vc = 1.6 V
   * - 0.75
     - 3.55 degrees (with the first replica)
     - not run
     - not run
   * - 0.84
     - 1.0 degree
     - 2.748 to 2.719 GHz, folds back
     - 2.585 GHz
   * - 0.72
     - not run
     - 2.762 to 2.769 GHz, rising
     - 2.417 GHz, under the 2.52 GHz limit

The small-signal capacitance minimum lies near V_SG = 0.65 V at ss and -40 C and near 0.3 V at
ff and 85 C, and the supply adds 0.2 V between the two corners. A gate bias in proportion to Vc
alone cannot put the top of the range at the minimum at both corners, so the divider stays at
0.84, which meets every tuning edge, and the fold-back is listed as open. A bias that follows the
supply and the PMOS threshold is the candidate fix.

2 Bias
======

2.1 Bias lines slewed through the reference filter
---------------------------------------------------

NBB and NBD first followed the filtered reference through transmission gates. At the enable edge
the buffer tails (about 1.3 pF of gate) shared charge with the 3.3 pF reference filter, which
then recovered through 50 kohm in about 230 ns, so the LO buffers were still off 20 ns after the
edge. Each gated line now has its own two-unit diode fed from PBC through a switch, which charges
its tails in about 10 ns.

2.2 Tail current below its mirror ratio
---------------------------------------

The 0.5 um tail devices carry about 0.9 mA instead of 1.0 mA, since they run with 0.5 V across
them while the PBC diode has 1.2 V. The swing and the stress rows are met with this current, so
the ratio was left as drawn.

3 Test path and counter
=======================

3.1 Divider lost its start state at low resistor corners
--------------------------------------------------------

The first CML divider had a hold loop gain of about 1.1 at tt and fell below one with the
res_high_po low corner, so the latches stayed balanced. The hold pair was widened from 6 to
10 um and the loads raised from 750 to 880 ohm. The divider now free-runs near 5.3 GHz with a
balanced clock, so it always starts.

3.2 Stopped TSPC stages drew current
------------------------------------

With the clock stopped low, the floating QB node of each TSPC stage leaked to about 0.85 V at
ss and -40 C, near the inverter threshold, and drew 8 uA. A weak 0.42/1 um PMOS now holds QB
high.

3.3 Converter over its current budget
-------------------------------------

The CML-to-CMOS converter drew 0.517 mA at ff and 85 C. Smaller output inverters bring it to
0.492 mA.

3.4 Cosimulation library miswired wide inputs
---------------------------------------------

The glue code that ``ngspice vlnggen`` compiles sets each input bit with ``1 << n`` on an int, so
bits 31 and up of the 43-bit input vector landed on the wrong bits and the counter never
counted. ``make cosim`` builds from a copy of the glue code with ``1ULL << n``, and fails if the
old form remains.

3.5 Icarus quirks in the counter testbench
------------------------------------------

Icarus 13 returned 1 from ``$isunknown`` on a clean concatenation after its first call, which
reported unknown outputs that were not there. The bench tests ``(^{count, done, pass}) === 1'bx``
instead. Icarus also aborts on a field read from an element of an array of packed structs, so the
bench copies the element into a plain struct first.
