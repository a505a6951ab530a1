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
transconductor was turned round, so the feedback current rose with Vc and reached K_I = 0.4 at
the top, as the specification asks for the end with the lowest R_p. Note 1.13 turned it back
once the varactor slices had moved the lowest R_p to the bottom of the band.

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

1.9 One divider could not fit every corner
------------------------------------------

With every varactor on one tap at 0.84 Vc, the steepest 0.1 V step of the tuning curve was 0.77
to 1.07 GHz/V across the corners, so the gate network's noise gave too much FM, and ss_cold still
folded back (note 1.8). Each tank node now carries two slices on two taps that I and Q share. The
large slice's tap is 0.49 Vc + 0.51 VREF, where VREF is a PMOS diode below VDD that follows the
varactor threshold and the supply over corners. The small slice's tap is 0.78 Vc + 0.22 VDD, so it
takes over near the top. Both taps keep a positive floor at Vc = 0, which also mends the rail
stress of R5. The gate resistors are 300 and 600 kohm, above the varactor's reactance at 1 MHz,
and the taps are filtered by MIMs to VDD. The tuning curve after the change is given in the
characterisation report, section 2.

1.10 Band moved up by a smaller tank MIM
----------------------------------------

The fixed tank MIM was cut from 12.1 to 8.9 um to leave room for the drawn core's wiring, and the
tuning curve was not run again. The clean-clone run of commit b68d016 then failed tune_bottom at
ss_hot (2.397 GHz against 2.36). The MIM is back at 12.2 um, which gives 2.304 GHz at ss_hot and
2.589 GHz at the top of ff_hot (``signoff sim signoff/cadiq.toml tune`` at each corner on commit
1dece5d). Once the core was drawn, the band was centred on its extraction instead, with a
9.8 um MIM (drawn core notes, section 4).

1.11 Quadrature error at the bottom of the band
-----------------------------------------------

With k = 1.0, tails at L = 1 um and the windows after the tail-gate bypass, quad_error at tt
reads -4.57 to 4.19 degrees at Vc = 0.2 V and -2.91 to 3.13 at Vc = 1.6 V (mean and 3 sigma of
30 samples, ``signoff sim signoff/cadiq.toml quad --corner tt`` on commit 1dece5d). At 0.2 V the
worst samples have I and Q amplitudes within 0.2 %, so AM-to-PM is not the cause there. Variants
were run on the same 30 mismatch draws at Vc = 0.2 V, and each sample's error compared with the
drawn circuit's.

.. list-table::
   :header-rows: 1

   * - Variant
     - Error against the drawn circuit
     - Sigma at 0.2 V
   * - Coupling resistors of twice the area, same value
     - 0.98 times
     - 1.47 degrees
   * - k = 1.25
     - 1.14 times
     - 1.66 degrees
   * - Coupling resistors at half the value
     - 1.54 times
     - 2.29 degrees
   * - Half the value and k = 1.25
     - 2.39 times
     - 3.62 degrees
   * - Twice the value
     - 0.41 times
     - 0.82 degree
   * - Twice the value and k = 0.75
     - 0.56 times
     - 0.97 degree

A longer coupling lag makes the bottom of the band far less sensitive to mismatch. At twice the
value, though, the error at Vc = 1.6 V grew to -6.45 to 7.14 degrees, and t90 at ff_hot,
Vc = 0.2 V grew from 45.0 to 59.8 ns. At 1.33 times the value t90 there was 49.6 ns, too close to
the 50 ns limit. The resistors therefore stay at their value, and the 3.5 degree target at 0.2 V
was left open until the rehearsal of ``.ci/run`` on a clean clone of commit 6830790 read -3.24 to
2.70 degrees there (quad at 8 ps, design notes 7.2). Earlier attempts at the top of the band were k from 0.75 to 1.0 (5.24 to 4.26
degrees), a slice bias with less AM-to-PM (worse, reverted) and tails at L = 1 um (3.96 degrees).

1.12 Quadrature error at ff_hot, top of the band
------------------------------------------------

``make quad-corners`` (commit 74602c7, extraction) holds the 5 degree limit at ss_cold at both Vc
ends and at ff_hot at Vc = 0.2 V, but at ff_hot and Vc = 1.6 V the sigma is 2.23 degrees and the
3 sigma range reaches -7.11 to 6.29 degrees. In those 30 samples the error follows the I and Q
amplitude difference (correlation 0.95, 1.6 degrees per percent, amplitude sigma 1.3 %, read
from each sample's saved tanks), as at tt in note 1.6. At ss_cold and Vc = 1.6 V the amplitude
sigma is only 0.33 %, since the low supply holds the cores near their voltage limit, where the
swing no longer follows the current. Whether the amplitude difference comes from the tail
currents or from the coupling lags, which move amplitude and phase together, was not separated.
The point is listed as open.

With the feedback source turned (note 1.13, commit affba1f), the same target gives sigma 1.83
degrees and -5.19 to 5.80 degrees at ss_cold and Vc = 0.2 V, where the tail current rose by
41 % and the swing from 1.09 to 1.62 Vpp, and -6.88 to 7.51 degrees at ff_hot and 1.6 V. The
phase-noise spread and the quadrature spread at the bottom of the band pull against each other
through K_I. The circuit keeps K_I = 0.41 there, since phase noise is the macro's main figure and
the sign-off's quad_error row (tt) is met, and both points are listed as open.

1.13 The feedback tail acted at the end that needed it least
------------------------------------------------------------

Note 1.2 turned the transconductor round because the first tank's R_p was lowest at the top of
the band. The varactor slices of note 1.8 lose far less at Vc = 1.6 V, and the leeson bench's
AC sweep of the held tank now reads R_p of 434 ohm at Vc = 0.2 V rising to 651 ohm at 1.6 V at
tt (``signoff sim signoff/cadiq.toml leeson --corner tt``, commit 3c62ec6), as the coil alone
gives. With K_I rising to 0.31 at the top, the Leeson estimate improved by 2.9 dB toward the top
instead of staying flat, and pn_spread read 2.3 to 4.4 dB over the corners (clean-clone run of
commit 744702d).

The feedback diode now carries one fixed unit of the reference less the current that the
transconductor takes, returned through a PMOS mirror, so K_I falls with Vc. Two shapes were
tried, each on the extraction with ``signoff sim signoff/cadiq.toml leeson`` at tt and ff_hot.

.. list-table:: Attempts on the shape of K_I
   :header-rows: 1

   * - Commit
     - K_I from Vc = 0.2 to 1.6 V (ff_hot)
     - pn_spread, tt / ff_hot
     - agreement, tt / ff_hot
   * - 55c4bd7
     - 0.36, 0.30, 0.09, 0, 0
     - 0.78 dB / 1.11 dB
     - 9.28 % / 10.01 %
   * - affba1f
     - 0.41, 0.36, 0.25, 0.23, 0.22
     - 0.30 dB / 0.46 dB
     - 8.68 % / 9.65 %

The first shape took the feedback current away by Vc = 1.1 V. At ff_hot the middle of the band
then ran on the fixed tails alone (Leeson -117.2 dBc/Hz at Vc = 0.9 V against -118.3 at 0.2 V),
and the model's swing error at the top passed 10 %, because the core's voltage limit binds less
with the smaller current and the describing function overestimates the swing there most. The
first shape also left the top of the band on the fixed tails alone, where the quadrature error
at tt reached -5.84 to 6.04 degrees at Vc = 1.6 V (``signoff sim signoff/cadiq.toml quad
--corner tt`` on the circuit of commit 55c4bd7), outside the 5 degree limit. The second shape
clamps the transconductor at half a unit, so a floor of K_I = 0.22 is kept across the upper half
of the band, and the same bench on the circuit of commit affba1f gives -3.87 to 3.96 degrees there. It is the circuit as built.

1.14 The simulated varactors were lossless
------------------------------------------

The kit's MOS wrappers set rgatemod, acnqsmod and trnqsmod to 0, and the extraction holds
capacitance only, so neither the varactors' poly gates nor their channels put any loss across the
tanks. Every figure that rests on R_p (swing, start-up, the Leeson estimate and the shape of K_I)
was therefore taken on a tank better than silicon. The first varactors' 10 um fingers, contacted
at one end, alone gave a poly Q near 9 at Cmax.

The fingers are now 4 um wide and contacted at both ends, which gives a poly Q of 149 or more over
the band at tt, ss_cold and ff_hot. The varactor_q bench estimates the channel's Q from
12 mu V_ov / (w L^2), counting only the inverted share of the gate capacitance near threshold
(characterisation, section 15). The channel dominates: slice 1's channel Q falls to 3.9 at
ss_cold, Vc = 0.55 V, where its gates cross threshold, and all slices together then put 443 ohm
across a tank that reads about 440 ohm without them (tank_ac at tt). That loss, as an ideal 430 ohm
resistor across each tank in the top level (outside the drawn core), was tried in commit 96cc838.

With it, R_p at tt halves to 218 ohm at both Vc ends, and the cores no longer start within the osc
window (``make tank-ac`` at tt, commit 96cc838). The resistor holds the least Q at every Vc, but
even the local estimate misses: 600 ohm at Vc = 0.9 V, tt, leaves 0.498 Vpp against the 0.6 Vpp
limit. The tail current, the loop gain and the feedback source's K_I(Vc) were sized on the
lossless tank and must be sized again on this one, or the channel's loss must come down. Until
then the resistor is kept out of the benches, so that every other row keeps a working circuit to
judge, and the estimate stands as an open item in the pending list with these figures.

A shorter varactor is the direct lever, since the channel's Q grows as 1/L^2 at a given overdrive:
2.0 times at L = 0.35 um and 4.0 times at 0.25 um. The varactor_cv bench (``make varactor-cv``,
ten 4 um fingers at each length, commit a538548) confirms it and shows the price in capacitance
ratio, because the overlap and fringe capacitance, fixed per width, grow against a shorter gate.
The table gives its figures, the channel Q at V_SG = 1.3 V and 2.5 GHz from the model's own channel
conductance, and the ratio of largest to smallest gate capacitance over V_SG from 0 to VDD.

.. list-table:: Channel Q and capacitance ratio against varactor length (make varactor-cv)
   :header-rows: 1

   * - L (um)
     - Channel Q, tt / ss_cold / ff_hot
     - Capacitance ratio, tt / ss_cold / ff_hot
   * - 0.5
     - 9.6 / 7.0 / 11.5
     - 3.91 / 4.17 / 3.70
   * - 0.35
     - 19.6 / 14.2 / 23.6
     - 3.35 / 3.59 / 3.16
   * - 0.25
     - 39.6 / 29.2 / 48.0
     - 2.93 / 3.12 / 2.78

At L = 0.25 um the varactor's swing 1 - C_min/C_max falls from 0.74 to 0.66, so the slices need
about 13 % more C_max for the same tuning range, which raises the MIM share at the top of the band.
The shorter device's lower threshold moves the C-V step by about 70 mV (V_ov 0.32 against 0.39 V
at V_SG = 1.3 V, tt), which the taps would have to follow. Since the slice's parallel resistance
scales about as its channel Q, L = 0.25 um would lift the least varactor R_p from about 440 ohm
to the order of 1.7 kohm. The circuit is left at L = 0.5 um here.

1.15 First attempt at a tank sized for its varactor loss
--------------------------------------------------------

A copy of the circuit was resized on the schematic for the loss of 1.14, and is not yet drawn, so
the drawn core keeps L = 0.5 um. The varactors went to L = 0.35 um, which doubles the channel's
Q, at 2 x 472 um (slice 1, 118 fingers of 4 um each half) on 64 um MIMs and 304 um (76 fingers)
on 26.2 um MIMs, set for the same large-signal slice capacitance at both Vc ends. The varactor_q
bench then gives a least R_p of 600 ohm over the band (ss_cold, Vc = 0.55 V), which went into the
top level as 580 ohm across each tank. The fixed tail rose to 1.5 mA and the feedback tail to
0.6 mA at K_I = 0.4, with the cross pairs, coupling pairs and footers 1.5 times wider, the
coupling resistors at 4 um and the kick MIMs scaled with the tails' gate charge. The tank MIM
fell to 0.12 pF differential to hold the band against the wider pairs, and CV1 rose to 141 um
for the larger gates.

With the loss resistor in, the copy oscillates at every corner (``signoff sim signoff/cadiq.toml
osc --schematic`` at the five corners and Vc = 0.2, 0.9 and 1.6 V): the swing is 0.82 Vpp at
worst (ff_hot, 0.9 and 1.6 V) and up to 1.24 Vpp, the stress 1.904 V at worst, and the supply current
11.4 mA at tt. Start-up, run at ss_cold and ss_hot at both Vc ends, takes 20.6 ns at worst. The
schematic's band runs from 2.29 to 2.32 GHz at the bottom and 2.92 to 3.00 GHz at the top (tt,
ss_cold and ff_cold), which the drawn wiring lowers by about 3 % at the bottom and 6 to 9 % at
the top. gate_settled reads up to 6.06 mV (ss_cold, 0.2 V) on that copy, over its 5 mV. The
attempt was stopped there, before the layout, the tuning port, the quadrature and the model were
taken up again on it, so it is recorded here and not built into the core.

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

2.3 Tail-current FM from the bias lines
---------------------------------------

The fm bench found that the first circuit's FM at 1 MHz was set by the bias lines, not by the
gate network: -88.2 dBc/Hz at ss_cold, Vc = 1.0 V, with the gate network alone at -113 dBc/Hz or
better. Noise on PBC and PG moves the tail currents, the tail currents move the tank common mode,
and the common mode reaches the varactor gates through the coupling MIMs. NBF is now filtered at
71 kHz, and each tail gate line sits behind 1 Mohm against its own gate capacitance and a MIM.
The fm bench then gave -111.8 dBc/Hz at the worst of 40 points (ff_cold, Vc = 1.4 V; fm branch,
commit d092710).

2.4 Filtered tail gates kicked at the enable edge
-------------------------------------------------

Behind 1 Mohm, the tail gates took microseconds to recover from the charge that the tails pull
through their gate capacitance as they leave triode at the enable edge, so start-up and every
steady-state figure moved. A timer now closes transmission gates across the two filter resistors
until about 40 ns after the edge (49 ns at ss_cold, 55 ns at ff_hot; since note 2.9 they are also
closed while the macro is disabled), and MIMs from EN return most
of the charge at the edge itself. The first osc window (47 to 55 ns) still lay inside the bypass
at ss_cold and ff_hot, where the fm run found the envelope still growing, so every steady-state
bench now measures from 60 ns. The wrong-sequence bench keeps its reading 42 to 45 ns after the
drive is released (57 to 60 ns), as its row states, which lies after the bypass release
simulated at tt, ss_cold and ff_hot (40, 52 and 49 ns).

2.5 Varactor gates off their bias after the enable edge
-------------------------------------------------------

The tank common mode while oscillating differs from the disabled hold by some tens of mV and
depends on the swing, and the varactors' own large-signal capacitance shifts their mean gate
voltage. The coupling MIMs pass both steps to the gates, which return to their tap only through
300 and 600 kohm, in microseconds. The row gate_settled reads 31.6 mV at tt, Vc = 0.9 V, and up
to 67.3 mV at ss_cold (clean-clone run of commit b68d016). Three changes were run: a resized hold
replica (2.5 to 21.3 mV on the first circuit, against the tap), slices with larger gate
resistors (24.5 mV at tt) and the tail filters with the timed bypass (31.6 mV). Lower gate
resistors would settle faster but fail pn_fm. A timed fast-settle path needs a low-offset buffer
on each tap over 0.3 to 1.7 V with its own stability check, and is not built, so the row was
listed as open. The gate resistors have since become small for the tuning port (2.7), and the
benches start settled (2.8), which closes the row.

2.6 Bypass timer slowed by the drawn wiring
-------------------------------------------

On the first extraction the timer node carried about 110 fF of wiring and Miller coupling beside
its 100 fF MIM, so the bypass released at 77 ns at tt instead of 40 ns, and later still at the
slow corners. Every steady-state window from 60 ns then lay inside the bypass, and the fm bench
refused to run (clean-clone run of commit 928058b). The timer resistor was cut from 430 to
220 kohm, which brings the release on the extraction back to about 40 ns at tt. The timer now
has its own 1 pF MIM, ten times its wiring, against 38 kohm, so the schematic and the drawn core
release together.

2.7 Tuning port closed to a few kilohertz
-----------------------------------------

VC reached the varactors only through taps of about 0.5 Mohm against 12 pF filter MIMs and the
gates, and through gate resistors of 300 and 600 kohm, so the path from VC to a slice-1 gate was
30 dB down at 100 kHz on the drawn core and no PLL faster than a few kHz could close around the
macro. No bench moved VC during a run, so no row saw it. The taps are now compensated like a
probe attenuator: a MIM across each upper tap resistor (CV1 and CV2, from VC to VB1 and VB2) with
R1 C1 = R2 (C2 + C_g), where the gates themselves are C2, and the tap filter MIMs to VDD are gone.
The gate resistors fell to 2 kohm (slice 1) and 6 kohm (slice 2), which puts each gate's pole
above 10 MHz and keeps their noise near 6 and 10 nV/rtHz. The gates' small-signal capacitance
changes by about 30 % over Vc, so each compensation MIM is matched where its own slice is
steepest, and the ratio error elsewhere is weighted by a small slope. On the schematic at tt the
path from VC to the mean slice-1 gate stays within 0.8 dB and 3.4 degrees from 1 kHz to 1 MHz at
every Vc, slice 2 within 0.7 dB and 3.4 degrees (AC at the enabled operating point, a scratch
deck of the tuning_port bench's form on commit 015c57c). The tuning_port rows judge the weighted
sum at every corner.

2.8 Settled figures read off a part cycle
-----------------------------------------

Once the benches held the taps and gates at their bias until 55 ns, gate_settled still read 4 mV
at tt. The deck took each gate's mean over the 8 ns window, about 20.2 cycles, and the gates swing
by half a volt, so the part cycle alone moved the mean by a few mV. The offset is now taken in
post.py over whole tank cycles, from the first to the last rising crossing in the window, which
reads the same gates 0.2 mV from their tap.

Two further offsets came from nodes that were not held: VC, which the enable edge kicks by 1 to
2 mV through the new compensation MIMs and which the fixture's loop filter recovers in
microseconds, and the filtered tail gate lines, which the bypass lets go near 40 ns and which then
move the tank common mode, and through the coupling MIMs every gate. Both are held with the taps
now, with stiff holds, since they are RF grounds.

What remains is a simulator effect. A pfet_01v8 varactor driven through a MIM at 2.27 GHz with a
0.4 V gate swing and biased through 2 kohm sits 4.9 mV below its bias in steady state, so about
2.4 uA of DC flows through its gate. A capacitor-only device cannot carry that. The same deck
with a plain BSIM4 card reads the same offset with capmod = 2, none with capmod = 0, and half of
it at a quarter of the time step, so it is the integration of the capmod 2 charges and not a
leakage (gate tunnelling is off in the kit's cards). In the benches it puts the gates up to
about 1 mV off their tap and makes the taps drift by a few tens of mV per microsecond after the
holds let go, so gate_settled reads 0.3 to 3.3 mV on the schematic (osc at tt and ss_cold at
Vc = 0.2 V, and ss_hot, ff_cold at 0.9 and 1.6 V, commit 1c0e9ed). The real macro has no such
current, and the figure judges the benches' settling, not this artefact.

2.9 Tail gates unsettled after power-up
---------------------------------------

The startup bench starts from the operating point with EN low, where every filter has settled,
and no bench ramped the supply. After a supply ramp with EN low, PBCF and PGF sat near VDD,
lifted through their MIMs and the tails' gate capacitance, and the bypass timer closed the
bypass only from the enable edge, so they relaxed through 1 Mohm against about 20 pF. An
enable edge 20 or 30 us after the ramp then missed 50 ns at 12 of 20 points, and at 20 us the
tanks had not started within 68 ns at tt and ss_cold (Vc = 0.2 V) and at ff_hot (project row
startup_powerup, first run on commit 0b1b3c0). The timer's NAND gate became an inverter, so
the bypass is closed whenever EN is low and still opens about 40 ns after the edge. The tail
gates now follow their diodes while disabled, and the row reads 6.7 to 25.9 ns at every corner
(commit 9104ffd).

The supply row's window, 60 to 68 ns after the edge, still lies on PBC's recovery from the edge,
and PBC also biases the buffers' and divider's lines. At tt, Vc = 0.2 V, PBC averages 0.6175 V
there against 0.6067 V before the change and 0.612 V settled, and the row reads 9.67 mA against
10.37 mA (supply bench with PBC saved, on commits edad784 and 6830790).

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

3.6 Converter leaked while disabled
-----------------------------------

A disabled diode carries no current and so sets no V_SG, and the converter's two lvt mirror
outputs then leaked 6.9 uA at ff and 85 C. The four PMOS now take their sources from a node that
a standard-vt switch cuts from VDD while NB is low, which leaves 0.22 uA
(``doc/results/c2c-idle.txt``).

3.7 Buffer gates kicked above VDD at enable
-------------------------------------------

While disabled, the LO buffer's input gates rested at VDD, and the tank's common-mode step and the
tail turning on kicked them to 1.95 V at ff_cold, 30 mV under the stress limit. A weak PMOS leg
now holds the bias node near its running level while NB is low, and the feed switch opens within
a few ns of a disable. The worst gate then reaches 1.92 V (``doc/results/buffer-enable.txt``).

3.8 Buffer gates near the stress limit at the top of the band
-------------------------------------------------------------

On the extraction the tank swings 2.01 Vpp at ff_cold, Vc = 1.6 V, and the LO buffer's input
gates, biased near VDD - 0.45 V, peaked at 1.982 V against their body, just over the 1.98 V
limit (``signoff sim signoff/cadiq.toml osc --corner ff_cold --at vc=1.6``). The bias resistor
was lengthened from 7.8 to 8.6 um, which puts the gates 35 mV lower, and the peak fell to
1.948 V. The core's own devices reach 1.90 V there.

3.9 Supply figure of zero after a window move
---------------------------------------------

When the steady-state windows moved to 60 ns, the supply bench kept its average from 25 to
40 ns, before the saved record began. The measure failed, and the figure printed as 0.0 mA
(clean-clone run of commit 9e2e6ca). The average now spans the saved window, and the bench
prints no figure unless current flows, so a failed measure is an error. The row reads 9.98 mA at
Vc = 1.6 V (``signoff sim signoff/cadiq.toml supply --corner tt``).

3.10 TSPC nodes kicked beyond the rails in test mode
----------------------------------------------------

In the first divide-by-8 every dynamic node floated at the rail it was last driven to, and the
device that had driven it pushed it further out as it turned off. The precharge PMOS lifted B
above VDD at the rising clock edge, the clocked PMOS lifted A and P, the fall of QB and of the
clock pushed A and E below VSS, and QB left both rails at the falling edge. In the
divider_chain deck at ff_cold and 2.9 GHz, A1 swung from -0.29 to 2.10 V, B1 reached 2.10 V,
P1 2.16 V and E1 -0.24 V (hand run with every net of the divider saved). The worst device was
XM105 (B against A, gate to drain) at 2.26 V (``signoff sim signoff/cadiq.toml divider_chain
--corner ff_cold --at fin_ghz=2.9`` on commit 55c4bd7). The stress_test_mode row, added to the
first circuit, read 2.246 V at ff_cold (``signoff sim signoff/cadiq.toml count --corner
ff_cold``, before commit 5c99085).

Three changes within the plain stage did not close it. The figures below are hand runs of the
tspc8 and divider_chain decks that signoff wrote, with every net of the divider saved and the
stress taken by post.py's device stress, at ff_cold and 2.9 GHz.

- Smaller devices (halved, or every device at 0.42 um) gave 2.23 and 2.21 V, since the kicks
  follow the ratio of a switch to its node, which scaling keeps.
- A local clock buffer in each stage for slower edges gave 2.21 V. With node capacitors added,
  the buffer's own first output overshot to 2.02 V, because a lightly loaded inverter is kicked
  by its input edge.
- 20 fF on each dynamic node gave 2.00 V, limited by A1 against the clock's overshoot, but the
  divider then failed at 4.5 GHz at ss, 85 C.

The stage now holds each node that would float at the rail it rests on. While the clock is high,
A is held low through B and the clock whenever B is still high, and this hold ends once B falls.
A PMOS gated by A keeps B at VDD while A is low, an inverter of A ties E to VSS through an NMOS
while A is low, and QB has a keeper to each rail. MOS capacitors load A, P, E and QB, with more
on stages 2 and 3, which run at half and a quarter of the clock. The sizes were found by a
search on the divider_chain deck at ff_cold and ff_hot, with the toggle at 2.9 GHz in that deck
and at 3.5 GHz in the tspc8 deck required at ss_hot and ss_cold.

The table below gives the row with the new circuit, one ``signoff sim signoff/cadiq.toml count``
run per corner on the content of commit c3aaf91, worst of Vc = 0.2 and 1.6 V.

======== ================= =================================================
Corner   stress_v (V)      Set by
======== ================= =================================================
tt       1.855             XM114 gate to drain, QB1 against CK
ss_cold  1.778             XM114 gate to drain
ss_hot   1.772             XM114 gate to drain
ff_cold  1.958             XM102 bulk to drain at 7.2 ns, during start-up
ff_hot   1.952             XM116 gate to drain, the output inverter of stage 1
======== ================= =================================================

At ff_cold the same records read 1.946 V after 15 ns. The count row held at every corner in
these runs. The price is speed and current. Stage 1 now toggles at 3.7 GHz of LO at ss, 85 C
(failing at 3.8 GHz) and at 3.5 GHz at ss, -40 C (failing at 3.7 GHz), against 2.9 GHz
required, where the first circuit still toggled at 9 and 8 GHz, the highest tried
(``signoff sim signoff/cadiq.toml tspc8 --corner ss_hot --at fin_ghz=3.7`` and likewise). The
divider draws 0.22 to 0.32 mA at 2.9 GHz (``make crossing-tspc8``), up from 0.07 to 0.09 mA,
and the supply row at tt rose from 10.17 to 10.32 mA at Vc = 0.2 V (``signoff sim
signoff/cadiq.toml supply --corner tt``, both circuits).
The clock input loads the converter more, which adds about 10 ps to its delay at ss, 85 C
(``signoff sim signoff/cadiq.toml c2c --corner ss_hot``).

4 Counter flow
==============

The counter goes through the stock OpenROAD flow on sky130hd by ``make flow``
(``flow/run_flow.sh``), with clk16 at 5.0 ns. The flow repairs at the ss_100C_1v60 and
ff_n40C_1v95 libraries together, and the final database is then timed again with one library
loaded per session, its own SPEF and the SDC of ``flow/constraint.sdc``, which carries the 5 %
early and late derate. The final SPEF leaves eight drivers unannotated (unused half-adder
outputs, the tree's dummy load and the tie cell's free output), none with a net, so the script
refuses only drivers that are partly annotated.

4.1 Setup repair stopped short of its margin
--------------------------------------------

With ``SETUP_SLACK_MARGIN = 0.1`` the flow ended at 0.09 ns of setup slack at the slow corner,
on the path from a count bit through the two limit compares into pass. Without abc the compares
map to chains of or3 and or4 gates, which repair can only resize. A margin of 0.3 ns gave
0.137 ns, and 0.5 ns gave no more, so 0.3 ns is kept. Both runs differed in that setting alone
and were made before ``flow/`` was first committed.

4.2 Figures script read the corner name as a number
---------------------------------------------------

The first run of ``flow/run_flow.sh`` completed the flow and then stopped in ``flow/figures.py``
with a Python traceback, because the corner line went through the same float conversion as the
slacks. The corner is now read as text, and every conversion error ends the script with a
message and exit status 1, which the tests of garbled logs cover.

5 Phase-noise model
===================

5.1 The leeson bench found no bias block
----------------------------------------

The first run of the leeson bench stopped in its first deck with "unknown subckt ... cadiq_bias".
A command bench receives only the cells named in its own ``cell`` key, and the bench named the
core alone, while its decks instantiate the whole macro. The bench now lists all six leaf cells.

5.2 Tail current read with the wrong sign
-----------------------------------------

The first reading of the core's supply took the current of the 0 V source VCORE as negative,
and the bench refused the point with a tail current of -1.03 mA. ngspice gives the current that
enters the source's positive terminal, which is positive for a supply feeding the core. The sign
was corrected, and the bench still refuses any point whose running or fixed tail current is not
positive.

5.3 Hand runs of the decks gave other figures
---------------------------------------------

The decks were first run by hand with a header copied from an fm run. At tt, Vc = 0.2 V, that
run read 1.113 Vpp and 1.026 mA per core, while the same decks under ``signoff sim`` read
1.022 Vpp and 0.962 mA, matching the fm bench. The hand run lacked the ngspice settings that
signoff supplies to every run (its own ``.spiceinit``). Every figure in the datasheet is
therefore taken from ``signoff sim`` runs, and ``--reuse`` is used by hand only to evaluate the
model on a finished run folder.

5.4 Current-limit swing model off at the corners
------------------------------------------------

The first swing model took each core as current-limited, 2 (2/pi) I R_p (1 + c), with the PMOS
pair steering its tail current and the NMOS current shared by the cross and coupling pairs as
switches (c from the coupling gates' measured lag). Its error at the Vc ends was 7.7 % at tt,
-10.6 % at ss_cold (0.973 against 1.088 Vpp at Vc = 0.2 V) and +38.6 % at ff_hot (1.007 against
0.727 Vpp at Vc = 0.2 V), from ``signoff sim signoff/cadiq.toml leeson`` at commit f170d0f. The
NMOS sources sit on the footer and not on a tail, so nothing limits their current to I within
the cycle. At ff_hot the tank's common mode lies far above the lvt threshold and both NMOS of a
pair conduct over most of the cycle, which gives less fundamental than a switch; at ss_cold it
lies close to the threshold and they conduct in pulses, which gives more.

The swing is now the describing function of the forced cores: their DC currents over a grid of
amplitudes and common modes, the common mode taken where the cores' mean common-mode current
vanishes, and the amplitude where R_p times the in-phase fundamental equals the amplitude. The
Q tank is forced with the drive that the coupling gates see (attenuated and lagged), since at DC
they sit at the Q tank's own voltage. On the runs of commit f170d0f at Vc = 0.2 V this reads
1.027 Vpp against 1.022 at tt and 0.777 against 0.727 at ff_hot.

5.5 No common-mode balance at the top of the grid at ff_cold
------------------------------------------------------------

At ff_cold, Vc = 1.6 V, the bench stopped with "common-mode balance: 0 zero crossings on the
grid" (``signoff sim signoff/cadiq.toml leeson --corner ss_hot,ff_cold -j 2``, commit 3c62ec6).
The grid's largest amplitude, 1.4 times the current limit (3.16 Vpp), drives the tank nodes
below ground and above the tail node, where the cores take current from the common mode at
every common mode on the grid. The swing itself (2.01 Vpp) lay between the second and third
amplitudes. The describing function now climbs the amplitude grid only as far as the balance
holds, needs two balanced amplitudes, and still fails if the swing is not reached on them.

6 Drawn core
============

Figures in this section come from ``signoff run signoff/cadiq_core.toml --only drawn``
(``cadiq_core.area_um2``) and from the extraction that ``make layout`` writes.

6.1 Core area over its goal: the core region
---------------------------------------------

The drawn core covered 100,430 um2 against the 60,000 um2 goal (commit 55c4bd7). The varactor
column stood 43 um lower than the column of transistors, which left empty corners above it and
under the cross pairs, and the bias block underneath took 126 um of height for a band of 23 lines
at 1.3 um pitch, a row of transistors, resistors of 120 um stripes and two rows of MIMs with little
under them. The first attempt reworked the core region. The tails were split about the cross
pairs, each half common centroid, and the varactor column was centred on the transistor column.
CFP and CFB moved onto plates of metal 3 on VDD over the two halves of the tails, for which VSS, EN
and ENB step out to lanes beyond the plate. The gate resistors moved under and beside their
coupling MIMs, so that they no longer stand past the varactor column. The cell then measured
88,004 um2 with the bias block unchanged, and ``signoff sim signoff/cadiq.toml tune --corner tt``
gave 2.2231 and 2.7026 GHz (2.2238 and 2.7025 GHz before).

6.2 Core area over its goal: the bias block under its MIMs
-----------------------------------------------------------

The second attempt folded the bias block under its MIMs. The lines that the cores and the MIMs
reach on metal 3 from above stay clear, at 0.8 um pitch; the block's own lines, at 0.6 um pitch,
its transistor row and its resistor field lie under the MIMs, which are cut into units of three
rows sized to the block's height. Everything under them rises on metal 1 to lines of metal 2, and
the resistor stripes are the shortest that let every chain fit across the width (45 um). The
cell measured 58,574 um2, which meets the goal.

6.3 Bypass timer node lost its wiring
-------------------------------------

The timer's delay is set by 220 kohm against CTD and END's wiring. After note 6.2, END carried
53.4 fF of wiring against 73.5 fF before, since its MIM now rises a few um to its line instead of
crossing the old band on metal 5, so the bypass would have let go about 11 % earlier. END's line
is now 0.9 um wide under a shield of metal 3 on VSS, which gives 73.4 fF. The cell measures
58,683 um2.

The rework moved the other nets little. The tank nodes carry 123.5 and 128.0 fF of wiring
(124.7 and 127.2 fF before), I and Q alike within 0.1 fF, the large varactor gates 191 fF (189 fF)
and the tail node TL 127.3 fF (127.2 fF). The tail drains DF and DB now run from the lower half of
the tails to the switches and carry 220 fF each (193 fF), which lies behind the switches on TL.

On the rearranged cell ``signoff sim signoff/cadiq.toml tune --corner tt`` gives 2.2231 and
2.7025 GHz (2.2238 and 2.7025 GHz before), ``signoff sim signoff/cadiq_core.toml tune --corner
ss_cold`` gives a top edge of 2.7002 GHz (2.7002 GHz before), and ``signoff sim signoff/cadiq.toml
quad --corner tt`` gives a mean and 3 sigma of -2.36 to 2.22 degrees at Vc = 0.2 V (sigma 0.76,
0.92 before) and -6.43 to 5.59 degrees at Vc = 1.6 V (sigma 2.00). The row already missed at
Vc = 1.6 V before the rework, at -5.84 to 6.04 degrees (sigma 1.98) on commit 55c4bd7, so its
cause lies outside the layout. The error without mismatch is -0.06 and -0.28 degrees (-0.07 and
-0.29 before).

7 Sign-off run time
===================

7.1 The whole run outgrew the CI limit
--------------------------------------

With the compensated taps, the 4 um fingers, the settling holds and the tuning-port rows, a
rehearsal of ``.ci/run`` on a clean clone had spent 63 minutes in the main configuration's spec
check before the fm and leeson benches were through, on course for about 135 minutes in all
against CI's 120. One steady-state run of the quad bench took 126 s against 103 s on the circuit
before (two at once, tt, Vc = 0.2 V), and the holds add about 3 % more. Three changes bring the
run back. The tuning-port AC runs moved into the fm bench, whose four slope transients they
share, in place of a bench that ran those transients again at five Vc points. The circuit fault
pbc_sink_length is aimed at the startup row, which catches it in 10 runs, in place of the swing
row's 25. The tune, osc, quad, lo and wrongseq transients step at 4 ps in place of 2 ps: on the
same tt run, the quadrature error reads -0.055 degrees at 2, 3 and 4 ps, and the frequency
2.2164, 2.2157 and 2.2147 GHz, 0.08 % low at 4 ps, while the run takes about half the time. The
two configurations also run at once. These three changes were not enough: CI's own run of
commit 55b50bd was stopped at its 120 minutes inside the main configuration's spec check.

7.2 Where the time went, and the second cut
-------------------------------------------

Single runs timed on an otherwise idle host (the ``signoff sim`` wall time of one run) give the
whole run's work. A run of the fm bench took 5.0 minutes, 40 of them 200 minutes, and the leeson
bench runs the same deck again at five Vc points of each corner, with its describing-function
deck beside it, another 190 minutes; a count run took 9.6 minutes, 10 of them 96 minutes; quad,
osc with its fault, startup with its fault, tune and the rest about 250 minutes. Eight runs at
once each take about 1.5 times as long as one alone (ten fm runs on eight cores: 35.7 CPU
minutes, 3.6 a run against 2.4 alone), so the 740 minutes of single-run work came to about 140
minutes of wall time on the eight cores.

Most of an fm slope run was spent waiting out the enable edge: the tail-gate bypass opens 40 to
54 ns after it, and the window only then began. The slope runs, and the tune bench's two runs,
now start from the enabled operating point, as the macro sits in a running radio: EN high at
DC, the bypass timer run out, the holds keeping taps, gates, tail lines and VC at that point
until 20 ns while a 100 mV kick grows to full swing, and a window from 26 to 34 ns. On the same
tt run at Vc = 0.75 V the mean of the slice-1 gates drifts 0.1 mV over the window in place of
1 mV, and at Vc = 0.8 V the bench reads pn_fm -121.83 dBc/Hz against -121.78, kvco 0.4435
against 0.4424 GHz/V and the tuning-port gain -0.298 against -0.297 dB, in 2.4 minutes in place
of 5.0. All five corners at Vc = 0.2 and 1.6 V run through the bench's own checks (bypass open,
envelope not growing) and read as before within the pending rows' figures: pn_fm at most
-119.69 dBc/Hz (ff_cold, 1.6 V) and tuning_port -2.19 dB at ss_cold, 1.6 V. tune reads 2.2910
GHz at the bottom (ss_hot, 2.2929 before) and 2.5476 GHz at the top (ff_hot, 2.5523 before):
the old window at ff_hot opened 3 ns after the bypass let go.

Three benches step more coarsely, each checked against the finer step on the same run. startup
at 4 ps reads t90 20.41 and 12.81 ns against 20.36 and 12.77 ns at 2 ps (ss_cold, Vc = 0.2 and
1.6 V). count at 4 ps reads the frequency 0.07 % lower and the TSPC stress 1.8565 against
1.8514 V (tt, Vc = 0.2 V) in 5.3 minutes, with other runs beside it, in place of 9.6 alone; the count itself went from 17 to 18
against 17.7 expected, the window's quantisation, within the row's one count. quad at 6 ps reads
-0.952 against -0.945 degrees on a mismatch sample at Vc = 0.2 V and -0.180 against -0.181
degrees without mismatch at 1.6 V. By the same single-run times the whole work falls to about 450 minutes.

A rehearsal of ``.ci/run`` on a clean clone of commit 17f75a3 then took 6,033 s in the main
configuration's spec check and about 25 minutes more for the planted faults (with spot checks
beside them), over CI's 120 minutes: eight fm runs at once took about 1.9 times as long each as one alone. Three benches
now step more coarsely, each checked on the points nearest its limits against the rehearsal's
figures: the fm slope runs at 6 ps (pn_fm within 0.03 dB and the tuning-port gain unchanged at
ff_cold and ss_hot, Vc = 0.2 V, the two points nearest -1 dB), osc at 6 ps (swing 0.3 % lower,
stress within 0.2 mV and gate_settled 4.379 against 4.364 mV at ss_cold, Vc = 0.2 V, over
ss_cold, ff_cold and ff_hot at Vc = 0.2 and 1.6 V) and quad at 8 ps (-0.939 against -0.945
degrees on a mismatch sample at tt, Vc = 0.2 V, and -0.181 degrees without mismatch at 1.6 V, as
at 4 ps). count at 6 ps ran longer than at 4 ps, over 8.6 CPU minutes against 5.3 with other runs
beside it, so it stays at 4 ps. The planted faults run after the spec check, each on its share
of the cores (two of eight for four faults), so tail_mirror_ratio's 25 osc runs on the swing row
were the longest part of that phase. That fault misses on every row (signoff/pending), and it is
now aimed at the supply row, two runs at tt, where the slip shows most directly (the macro's
current falls from 10.37 to 7.55 mA at Vc = 0.2 V), though that row has only an upper limit. The pbc_sink_length fault, aimed at the startup row since 7.1,
then gave no value in four of its ten runs on a clean clone of commit 8817d5c: its cores never
started, and the startup bench refused a tank whose envelope stays at the 1 mV kick, an error and
not a catch. A tank whose envelope ends under 50 mV now counts as not started, with the record's
length from the enable edge as its t90, a lower bound, so the row fails as it should; the
patched copy then reads at least 68 ns at seven of the ten points, 62.9 ns at ss_cold, Vc = 1.6 V,
and 34.9 and 25.3 ns at ff_cold (post.py run again on that copy's records).
At 4 ps such a marginal core grows more slowly than at 2 ps (the patched tt core at Vc = 1.6 V
reached 90 % at 55.9 ns at 2 ps and has not started by 70 ns at 4 ps), while the circuit as
drawn reads within 0.05 ns of the 2 ps step. A rehearsal of ``.ci/run`` on a clean clone of
commit 6830790, with these changes and the 20 runs of the startup_powerup row, took 77 minutes in
all: 4,123 s in the main configuration's spec check and 375 s in its faults.

7.3 A mismatch sample stalled the time step as the holds let go
---------------------------------------------------------------

CI's run of commit 3038500 on a clean clone failed (exit 2), and a rehearsal of ``.ci/run`` on a
clean clone of the same commit showed why: the spec check gave an error, since one of the quad
bench's 60 mismatch runs, sample 7 at tt, Vc = 0.2 V, aborted with "Timestep too small" at 55.5
ns. The same deck, run again alone with the sign-off's start-up file, aborted there too. 55.5 ns
is the last corner of the settling holds' control, a PWL that lowers each hold's conductance
from full to none between thold and thold + 0.5 ns (the holds common to the benches). Each PWL
corner is a breakpoint at which ngspice cuts the step and restarts its integration, and on that
sample at the 8 ps step the step fell there to 1e-23 s. The same deck ran through at 6 ps, with
trapezoidal integration, and with the release stretched to 1 ns, reading -0.412, -0.404 and
-0.422 degrees. Each edge of the control is now a half cosine, with no breakpoint. The sample
then runs at 8 ps and reads -0.422 degrees, and the 60 runs at tt read -3.2394 to 2.6965 degrees
(``signoff sim signoff/cadiq.toml quad --corner tt --samples 30``), against -3.24 to 2.70 in the
rehearsal of commit 6830790. Against the rehearsal of 3038500, the osc bench at tt reads the
same swing and stress and gate_settled within 0.01 mV, and the leeson bench at ff_hot the same
phase noise, pn_total and agreement (9.647 %). Two clean-clone builds of the same circuit do not
give the same extracted netlist file: in the rehearsals of c270582 and edbf222 Magic wrote the
same 422 capacitors, with the same nodes and values, under other names and in another order, and
those two rehearsals read three figures apart in their last digit (quad_nominal at ff_cold, Vc =
1.6 V, -0.180 and -0.183 degrees), so a run at the edge of the solver can pass in one build and
stop in another.

