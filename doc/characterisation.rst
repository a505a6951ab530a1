=========================
Cadiq characterisation
=========================

The sweeps below run outside CI as make targets, at the corners that each names. Each target
writes what ``signoff sim`` printed to ``doc/results/``, where the file's first line names the
target. The figures here were copied from those files. Sections 10, 17 and 18 were run on the
circuit whose tail-gate bypass is closed while the macro is disabled (commit 9b1e5ee, core
extracted for 10 and 18, schematic for 17). Sections 4, 7, 9, 11 and 14 were run on
the circuit with the turned feedback source (commit affba1f, the core extracted from its layout
before the area rework), section 2 on the reworked layout, and section 13 comes from the
clean-clone run that it names. Section 8 was run on the schematic before the last changes, and
section 15 on the schematic of the commits that it names, and section 16 on the schematic with
the compensated taps. Sections 1, 3, 5 and 6 were run on the first circuit, on the schematic with
estimated wire loads, and have not been run again since the bias network, the tail filters, the
coupling ratio and the feedback source changed.

1 Tank resistance and K_I
=========================

``make tank-ac`` sweeps the I tank with the cores disabled and held at their running common mode,
and runs the osc bench for K_I. The table gives the results at tt.

.. list-table::
   :header-rows: 1

   * - Vc (V)
     - Resonance (GHz)
     - R_p, differential (ohm)
     - K_I
   * - 0.2
     - 2.242
     - 442
     - 0.00
   * - 0.55
     - 2.259
     - 449
     - 0.00
   * - 0.9
     - 2.347
     - 479
     - 0.07
   * - 1.25
     - 2.678
     - 497
     - 0.18
   * - 1.6
     - 2.876
     - 380
     - 0.29

The lowest R_p is at Vc = 1.6 V, where the depleted varactor adds loss, so the feedback current
is largest there. The small-signal resonance lies above the oscillation frequency at the top,
because the gate swing reaches into higher capacitance.

2 Tuning curve
==============

``make tuning-curve`` runs the quad bench without mismatch in 0.1 V steps at every corner, on the
extraction of the drawn core, and checks that the frequency rises with Vc and that no 0.1 V step
is steeper than 0.6 GHz/V. The table gives the frequencies in GHz at five of the fifteen steps
(reworked layout, commit 02463c3).

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.2 V
     - 0.6 V
     - 1.0 V
     - 1.3 V
     - 1.6 V
     - Steepest step
   * - tt
     - 2.223
     - 2.308
     - 2.476
     - 2.605
     - 2.689
     - 0.46 GHz/V
   * - ss_cold
     - 2.192
     - 2.333
     - 2.520
     - 2.627
     - 2.676
     - 0.48 GHz/V
   * - ss_hot
     - 2.303
     - 2.394
     - 2.551
     - 2.666
     - 2.739
     - 0.42 GHz/V
   * - ff_cold
     - 2.275
     - 2.350
     - 2.526
     - 2.670
     - 2.764
     - 0.52 GHz/V
   * - ff_hot
     - 2.154
     - 2.204
     - 2.329
     - 2.457
     - 2.568
     - 0.43 GHz/V

The curve is monotonic at every corner, so the fold-back of the first circuit at ss_cold (design
notes 1.8) is gone. The same sweep prints the quadrature error without mismatch: within 0.33
degree at both Vc ends at every corner, and up to 0.51 degree at ss_cold, Vc = 0.9 V, where the
slope is steep and the small I/Q asymmetry of the drawn coupling routes shows most. The target
exits non-zero because the quad_nominal row, which judges only the Vc ends, is applied to every
step of the sweep.

3 Start-up seed
===============

``make seed-halving`` runs the startup bench at tt with the 1.5 fC seed and with half of it.

.. list-table::
   :header-rows: 1

   * - Vc (V)
     - t90, full seed (ns)
     - t90, half seed (ns)
     - Lengthening (ns)
   * - 0.2
     - 21.19
     - 22.63
     - 1.44
   * - 1.6
     - 10.37
     - 11.19
     - 0.82

Halving the seed lengthens t90 by ln(2) growth time constants, which gives a growth time
constant of 2.1 ns at Vc = 0.2 V and 1.2 ns at 1.6 V. The seed, not a ring of the coil, sets the
start.

4 Reference step
================

``make iref-step`` runs the osc bench at tt with 50 uA and 55 uA of IREF, with the core as its
extraction (commit affba1f). The table below gives the swing of the smaller tank.

.. list-table::
   :header-rows: 1

   * - Vc (V)
     - Swing at 50 uA (Vpp)
     - Swing at 55 uA (Vpp)
     - Change
   * - 0.2
     - 1.529
     - 1.661
     - +8.6 %
   * - 0.55
     - 1.589
     - 1.724
     - +8.5 %
   * - 0.9
     - 1.616
     - 1.747
     - +8.1 %
   * - 1.25
     - 1.749
     - 1.870
     - +7.0 %
   * - 1.6
     - 1.838
     - 1.954
     - +6.3 %

With the feedback tails at K_I = 0.41 the bottom of the band already swings 1.5 Vpp, so the step
buys 8.1 to 8.6 % up to Vc = 0.9 V, just over the 8 % that shows a current-limited core. At
1.25 and 1.6 V the tank swings 1.75 to 1.84 Vpp, the core nears its voltage limit, and the step
gives 6.9 and 6.3 %. Both points are listed as open. The circuit with K_I rising toward the top
(commit 3c7a6cc) gave 12.7 % at 0.2 V and 6.1 and 5.0 % at the top.

5 Coupling ratio
================

``make quad-k`` runs the quadrature Monte Carlo (30 samples at tt) as drawn, at k = 0.75, and on
a patched copy at k = 0.25. The table gives the error's mean plus and minus 3 sigma.

.. list-table::
   :header-rows: 1

   * - k
     - Vc = 0.2 V
     - Vc = 1.6 V
   * - 0.75
     - -4.23 to 4.60 degrees, sigma 1.47
     - sigma 1.01
   * - 0.25
     - one sample of 30 locked with Q leading (-177.9 degrees), sigma 45
     - sigma 1.43

At k = 0.25 the injection is too weak to pull one mismatched sample into the intended sequence,
and the samples that lock correctly spread more at Vc = 1.6 V.

6 Wrong-sequence recovery
=========================

``make wrong-sequence`` drives both tanks at full amplitude with Q leading for 15 ns at
Vc = 0.9 V, releases them, and reads the quadrature error 42 to 45 ns later. Every corner
recovers to I leading Q.

.. list-table::
   :header-rows: 1

   * - Corner
     - Error (degrees)
     - Frequency (GHz)
   * - tt
     - 0.64
     - 2.328
   * - ss_cold
     - 0.26
     - 2.475
   * - ss_hot
     - 0.39
     - 2.432
   * - ff_cold
     - 0.46
     - 2.380
   * - ff_hot
     - -0.07
     - 2.188

7 Quadrature error at the corners
=================================

``make quad-corners`` runs the quadrature Monte Carlo (30 samples) at ss_cold and ff_hot, at both
Vc ends, on the extraction (commit affba1f, 124 runs in 28 minutes on the cores left by two other
jobs). The sign-off's quad_error row covers tt. The table below gives the mean plus and minus
3 sigma, and the record lists every sample's figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - Vc (V)
     - Sigma (deg)
     - Mean - 3 sigma (deg)
     - Mean + 3 sigma (deg)
     - Without mismatch (deg)
   * - ss_cold
     - 0.2
     - 1.83
     - -5.19
     - 5.80
     - -0.071
   * - ss_cold
     - 1.6
     - 1.34
     - -4.19
     - 3.85
     - -0.337
   * - ff_hot
     - 0.2
     - 0.86
     - -2.58
     - 2.58
     - -0.057
   * - ff_hot
     - 1.6
     - 2.40
     - -6.88
     - 7.51
     - -0.168

ss_cold at Vc = 1.6 V and ff_hot at 0.2 V hold the 5 degree limit. ff_hot at 1.6 V misses it as
before the feedback source was turned (-7.11 to 6.29 degrees, commit 74602c7), and ss_cold at
0.2 V now misses it too (-3.83 to 3.35 degrees before), where K_I = 0.41 raises the tail current
by 41 %. Both are listed as open (design notes 1.12).

8 FM check by injected tones
============================

``make fm-tone`` injects a small 1 MHz tone into one gate of each varactor slice, into the large
slice's tap and into the filtered fixed tail line, and compares the frequency modulation that a
transient shows with the one that the fm bench's slopes predict. It ran at tt and ss_cold,
Vc = 1.0 and 1.2 V, on the schematic of commit d719f4e, before the tank MIM and the drawn core
changed. The table gives the agreement in dB (measured over predicted).

.. list-table::
   :header-rows: 1

   * - Point
     - Large-slice gate
     - Small-slice gate
     - Tap
     - Tail line
   * - tt, 1.0 V
     - 0.95
     - -0.79
     - 0.51
     - -1.85
   * - tt, 1.2 V
     - 1.09
     - -3.27
     - 0.45
     - -1.14
   * - ss_cold, 1.0 V
     - 0.38
     - -17.96
     - 0.46
     - -0.48
   * - ss_cold, 1.2 V
     - 0.11
     - 1.81
     - 0.41
     - 0.23

The sum agrees within about 2 dB for every source except the small slice's gate at ss_cold,
Vc = 1.0 V, where that slice's slope is near zero (0.005 GHz/V), so its term is negligible in the
total and its ratio is not meaningful.

9 Swing across tuning
=====================

``make swing-tuning`` runs the osc bench at every corner and at five Vc points on the extraction
(circuit of commit affba1f, 25 runs in 9 minutes on three cores). The table gives the smaller
of the two tanks' differential swings in Vpp.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.2 V
     - 0.55 V
     - 0.9 V
     - 1.25 V
     - 1.6 V
   * - tt
     - 1.529
     - 1.589
     - 1.616
     - 1.749
     - 1.838
   * - ss_cold
     - 1.619
     - 1.784
     - 1.811
     - 1.918
     - 1.981
   * - ss_hot
     - 1.557
     - 1.621
     - 1.647
     - 1.766
     - 1.845
   * - ff_cold
     - 1.643
     - 1.689
     - 1.703
     - 1.830
     - 1.909
   * - ff_hot
     - 1.217
     - 1.222
     - 1.235
     - 1.387
     - 1.516

The swing is smallest at ff_hot and Vc = 0.2 V, 0.62 Vpp above the 0.6 Vpp floor, now that the
feedback tails carry K_I = 0.41 at the bottom of the band. The same runs give the largest device
voltage as 1.909 V (ff_cold, 1.6 V). Note that the gates are not settled in this window: the gate
offset reaches 84.2 mV at ss_cold and 1.6 V, which is the open gate_settled case, so the swing at
the upper Vc points is taken on a tank still recovering from the enable edge. The target exits
non-zero because gate_settled is missed.

10 Start-up envelope
====================

``make startup-envelope`` runs the startup bench at tt at both Vc ends, and
``benches/envelope.py`` then reads the I tank's saved waveform of each run. It takes the peak to
peak of every cycle after the enable edge and interpolates it on a 0.5 ns grid, which is
appended to the record. The time to 90 % is 15.3 ns at Vc = 0.2 V and 10.0 ns at 1.6 V. At
Vc = 0.2 V the I envelope first falls to about 0.3 mV near 3 ns, because
the seed kicks Q a quarter period ahead of I and the wrong sequence decays before the intended
one grows.

11 Supply pushing
=================

``make pushing`` runs the push bench at tt from Vc = 0.2 to 1.6 V in 0.2 V steps on the
extraction (circuit of commit affba1f, eight runs in 2.3 minutes on three cores). Each run
steps VDD by 50 mV at 66 ns and compares the frequency over 68 to 78 ns with that over 58 to
66 ns (the fast figure), and runs again with VDD 50 mV up from the start (the settled figure).
The taps, the filtered tail gates and the varactor gates sit behind microsecond time constants,
so over the fast step they follow VDD only through their MIMs, as they do at 1 MHz. The fast
figure is therefore taken as the pushing at 1 MHz. It is an estimate, because the varactor gates'
own time constant (about 1 us) is not far above the 160 ns of one radian at 1 MHz.

The last column gives the supply noise density at 1 MHz that puts the supply's FM term at
-114 dBc/Hz, 10 dB under the phase-noise limit, from L = S_v K^2 / (2 f_m^2).

.. list-table::
   :header-rows: 1

   * - Vc (V)
     - Frequency (GHz)
     - Fast pushing (MHz/V)
     - Settled pushing (MHz/V)
     - Supply noise for -114 dBc/Hz (nV/rtHz)
   * - 0.2
     - 2.221
     - -97
     - -98
     - 29.1
   * - 0.4
     - 2.251
     - -192
     - -195
     - 14.7
   * - 0.6
     - 2.305
     - -338
     - -326
     - 8.3
   * - 0.8
     - 2.381
     - -491
     - -430
     - 5.7
   * - 1.0
     - 2.472
     - -594
     - -472
     - 4.7
   * - 1.2
     - 2.561
     - -605
     - -434
     - 4.7
   * - 1.4
     - 2.634
     - -531
     - -340
     - 5.3
   * - 1.6
     - 2.684
     - -394
     - -214
     - 7.2

The varactors' n-wells are on VDD, so a supply step changes every varactor's V_SG unless its gate
follows. The gates are coupled to the tanks, whose common mode follows VDD only in part, so the
fast pushing is about 0.65 times K_g (the fm bench's slope per volt of all eight gates). Near
Vc = 1.1 V the macro needs a supply with under 4.7 nV/rtHz at 1 MHz, which only a dedicated
low-noise regulator gives. This is a known limit of the macro.

12 Plots
========

``make plots`` draws the datasheet's curves into ``doc/`` from the committed records alone, and
redraws ``doc/layout.png`` through ``make layout-png``. A record with a point of its sweep
missing, a line that does not parse, or a target other than its own fails the plot, and no PNG is
written for it. The plots and their records are listed below.

.. list-table::
   :header-rows: 1

   * - Plot
     - Record
     - Contents
   * - tuning-curve.png
     - tuning-curve.txt
     - frequency and 0.1 V step slope against Vc at the five corners
   * - swing-tuning.png
     - swing-tuning.txt
     - smaller tank swing against Vc at the five corners
   * - startup-envelope.png
     - startup-envelope.txt
     - I tank envelope from the enable edge at tt, both Vc ends
   * - quad-error.png
     - quad-corners.txt
     - histogram of the 30 samples at ss_cold and ff_hot, both Vc ends
   * - pushing.png
     - pushing.txt
     - supply pushing against Vc at tt
   * - phase-noise.png
     - split-tail.txt
     - Leeson estimate as drawn and with the feedback tails held off, and FM part, against Vc at tt

13 Phase-noise model
====================

The phase-noise figures of the specification come from the ``leeson`` bench, a command bench
(``benches/leeson.py``) that builds its own decks around the macro with the extracted core and
runs them at each corner, at Vc = 0.2, 0.55, 0.9, 1.25 and 1.6 V. The model it feeds is in
``model/``. Every figure below is a Leeson estimate from that model, never a periodic noise
simulation, because ngspice has none: the noise factor is a quasi-static estimate from
``.noise`` at frozen points of the cycle.

13.1 Method
-----------

Four decks are run at each Vc, in one process for each corner, the last of them in two parts.

.. list-table::
   :header-rows: 1

   * - Deck
     - What it gives
   * - fm bench, as written, with the core fed through its own 0 V source
     - FM term (as the fm bench computes it), f0, swing, common mode, tail node and core
       supply current from its transients at Vc - 50 mV and Vc + 50 mV, averaged
   * - held I tank, disabled
     - resonance, R_p and Q_L (phase slope, with the -3 dB width as a check) from an AC
       sweep; core supply disabled, enabled and enabled at Vc = 0 V
   * - coupling drive
     - the coupling pair's transadmittance from the Q tank into the I tank at f0 against
       10 MHz, enabled less disabled, giving the coupling gates' attenuation a and lag
   * - forced phases
     - ``.noise`` at f0 of the differential short-circuit current into the I tank at twelve
       phases over half a cycle, enabled and disabled
   * - forced phases, second part
     - the cores' DC currents at those phases over five amplitudes and five common modes

The tank nodes are forced at the running common mode, the I tank at V cos(theta) and the Q tank
at a V sin(theta - lag), which is the drive that the coupling gates see once their series
resistors have acted (at DC they sit at the Q tank's own voltage). A balanced core repeats
every half cycle, so half a cycle is sampled. The active noise is the enabled less the disabled
density, which removes the coil, the varactor loss and every other passive source already
counted in 4kT/R_p. The model then applies the equations below, each a function of
``model/leeson.py`` or ``model/swing.py``.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Equation
   * - Signal power
     - P_s = V_pk^2 / (2 R_p), V_pk half the transient's differential peak to peak
   * - Phase-weighted noise
     - S_eff = 2 mean(S_act(theta) sin^2 theta), the impulse sensitivity of a sinusoidal tank
   * - Noise factor
     - F = 1 + S_eff R_p / (4 k T)
   * - Leeson estimate
     - L = 10 lg[(2 F k T / P_s) (1 + (f0 / (2 Q_L df))^2)] at df = 1 MHz
   * - Total
     - L_total = 10 lg(10^(L/10) + 10^(L_fm/10))
   * - Tail current
     - I = (core supply running - core supply disabled) / 2
   * - Swing
     - 2 V, where R_p Re I_1(V) = V, with I_1 the fundamental of the forced cores' current at
       the common mode where their mean common-mode current vanishes

The plan's current limit, 2 (2/pi) I R_p (1 + c), with c the in-phase share of the NMOS current
when the cross and coupling pairs switch it between them, is printed beside the swing. It is
not the row's figure, because the NMOS sources sit on the footer and not on a tail, and the
pairs switch fully at no corner (design notes 5.4).

The estimate has these limits. The quasi-static points leave out the devices' charging
currents and the tank's common-mode ripple at 2 f0, and upconverted flicker noise (the 1/f^3
region) is not counted. R_p and Q_L are those of the held tank at its own resonance, which lies
above f0 by 1 to 4 %. The estimate is that of one tank; the coupled pair's own change of phase
noise is not modelled. The transients' figures at Vc are the mean of the fm bench's runs 50 mV
either side, so no transient is run for the swing alone. The coupling lag comes from a
small-signal run at the balanced operating point, which at ss_cold (Vc of 0.9 V and above) puts
the coupling devices near threshold and reads 74 to 88 degrees.

13.2 Results at tt
------------------

The table gives the model's inputs and figures at tt from ``signoff sim signoff/cadiq.toml
leeson --corner tt,ss_cold,ff_hot -j 3`` at commit 3c62ec6 (the bench writes the same table,
with more columns, to ``leeson_table.txt`` in its run folder and prints it in its log).

.. list-table::
   :header-rows: 1

   * - Vc (V)
     - f0 (GHz)
     - R_p (ohm)
     - Q_L
     - F
     - I (mA)
     - K_I
     - Swing, model (Vpp)
     - Swing, transient (Vpp)
     - Leeson (dBc/Hz)
     - FM (dBc/Hz)
     - Total (dBc/Hz)
   * - 0.20
     - 2.2222
     - 434.5
     - 10.08
     - 5.44
     - 0.9622
     - 0.000
     - 1.0265
     - 1.0221
     - -117.40
     - -129.82
     - -117.16
   * - 0.55
     - 2.2884
     - 458.2
     - 10.34
     - 5.32
     - 0.9649
     - 0.002
     - 1.1234
     - 1.1230
     - -118.05
     - -119.39
     - -115.65
   * - 0.90
     - 2.4248
     - 517.2
     - 10.94
     - 5.22
     - 1.0308
     - 0.076
     - 1.4323
     - 1.3917
     - -119.45
     - -115.24
     - -113.84
   * - 1.25
     - 2.5801
     - 597.5
     - 11.66
     - 5.62
     - 1.1505
     - 0.202
     - 1.8233
     - 1.7018
     - -120.26
     - -115.08
     - -113.93
   * - 1.60
     - 2.6803
     - 651.3
     - 12.05
     - 6.64
     - 1.2519
     - 0.314
     - 2.0706
     - 1.9066
     - -120.11
     - -117.05
     - -115.31

The noise factor stays between 5.2 and 6.6 across tuning. The Leeson estimate is worst at
Vc = 0.2 V, where the swing and R_p are smallest, and the feedback tail (K_I = 0.31 at 1.6 V,
worth 20 lg(1 + K_I) = 2.4 dB) more than makes up for the top end, so the estimate improves by
2.9 dB toward the top instead of staying flat. From Vc = 0.9 V upward the FM term is the larger
part of the total.

13.3 Quadrature error from the injection picture
------------------------------------------------

``model/quadrature.py`` predicts the spread of the quadrature error from the injection picture
with the coupling lag phi, which gives an error of Q dC/C (1 + m sin phi)^2 / (2 m (m + sin phi))
for a tank mismatch dC/C (Q / (2 m^2) with no lag, the plan's figure to within m^2). To it are
added the lag mismatch of the coupling resistors (half their lag difference) and the thresholds
of the NMOS cross and coupling devices, which move the instants where each takes over the NMOS
current and so turn a tank's current. The PMOS pair steers alone, so its offset moves only the
duty cycle. Q_L, m, a, the lag and the slice slopes come from the leeson run; the kit's mismatch
constants (MIM, res_high_po body and head, and the lvt NMOS and PMOS thresholds) are typed in
from its model files. The table gives the prediction at tt from the run of section 13.2.

.. list-table::
   :header-rows: 1

   * - Term (sigma, degrees)
     - Vc = 0.2 V
     - Vc = 1.6 V
   * - Tank and coupling MIMs (upper bound)
     - 0.127
     - 0.284
   * - Varactor thresholds
     - 0.060
     - 0.256
   * - Coupling resistor lag
     - 0.133
     - 0.118
   * - NMOS thresholds
     - 0.679
     - 0.427
   * - Total
     - 0.706
     - 0.585
   * - 3 sigma
     - 2.12
     - 1.76

The quad row's Monte Carlo (30 samples at tt on the extraction, as run by CI) spans about -3.64
to 3.38 degrees at the Vc ends, about 1.17 degrees of sigma, so the picture accounts for 50 to
60 % of the measured sigma; the rest comes from terms it leaves out. The prediction is recorded
here and is not a row. At ss_cold the lag reads 88 degrees at Vc = 1.25 V (section 13.1), m falls
to 0.03 and the prediction there (11 degrees at 3 sigma) is not meaningful.

13.4 Corners
------------

The table gives the bench's figures at every corner. tt, ss_cold and ff_hot come from
``signoff sim signoff/cadiq.toml leeson --corner tt,ss_cold,ff_hot -j 3`` and ss_hot from
``signoff sim signoff/cadiq.toml leeson --corner ss_hot,ff_cold -j 2``, both at commit 3c62ec6.
In that run ff_cold stopped at its last point (design notes 5.5); its figures come from
``python3 benches/leeson.py --reuse`` on that run's folder after the fix, which changed the model
step only, and a fresh ff_cold run of the fixed bench has not been made. The swing error is the larger magnitude of the two Vc ends, and the limits are
the specification's (-104 dBc/Hz, 1 dB as a stretch, 10 %) and the project's pn_total row
(-104 dBc/Hz).

.. list-table::
   :header-rows: 1

   * - Corner
     - Leeson, worst (dBc/Hz)
     - Spread (dB)
     - Swing error (%)
     - Total with FM, worst (dBc/Hz)
     - F, largest
     - Run time (s)
   * - tt
     - -117.4
     - 2.859
     - 8.601
     - -113.84
     - 6.635
     - 763
   * - ss_cold
     - -119.3
     - 3.762
     - 5.997
     - -113.84
     - 5.321
     - 739
   * - ss_hot
     - -116.468
     - 2.767
     - 6.531
     - -112.825
     - 6.556
     - 781
   * - ff_cold
     - -118.679
     - 2.323
     - 7.111
     - -113.340
     - 8.838
     - 2400
   * - ff_hot
     - -114.48
     - 4.362
     - 9.259
     - -114.09
     - 5.607
     - 795

Every corner meets phase_noise, agreement and pn_total. The spread misses its 1 dB stretch
limit at every corner, and ff_hot's swing error of 9.3 % (Vc = 1.6 V) is the closest to its
limit. The run times are those of runs made three and two at a time; ff_cold's is its time to
the failure at its last point, most of it in the describing function's operating points, which
converge there only by gmin stepping.

The clean-clone run of commit 744702d ran every corner afresh, ff_cold included, and gave the same
worst figures: -118.68 dBc/Hz, 2.323 dB, 7.11 % and -113.34 dBc/Hz at ff_cold, with ff_cold's
five points taking 2,444 s in that run.

14 The split tail's worth
=========================

``make split-tail`` runs the leeson bench at tt on the extraction as drawn and on a copy whose
feedback tails are held off (the fixed unit of the feedback source on VSS, core drawn and
extracted again), both at once (circuit of commit affba1f, about 6.5 minutes). The table gives
the Leeson estimate, the noise factor and the transient swing of both.

.. list-table::
   :header-rows: 1

   * - Vc (V)
     - K_I
     - Swing (Vpp), drawn / off
     - F, drawn / off
     - Leeson (dBc/Hz), drawn / off
     - Gain (dB)
   * - 0.2
     - 0.411
     - 1.526 / 1.022
     - 6.33 / 5.44
     - -120.22 / -117.40
     - 2.82
   * - 0.55
     - 0.374
     - 1.584 / 1.120
     - 6.16 / 5.31
     - -120.39 / -118.03
     - 2.36
   * - 0.9
     - 0.248
     - 1.614 / 1.298
     - 5.73 / 5.07
     - -120.33 / -118.97
     - 1.36
   * - 1.25
     - 0.229
     - 1.743 / 1.466
     - 5.79 / 4.88
     - -120.34 / -119.57
     - 0.77
   * - 1.6
     - 0.227
     - 1.833 / 1.571
     - 6.15 / 4.91
     - -120.09 / -119.69
     - 0.40

At Vc = 0.2 V, where R_p is lowest, the specification expects 20 lg(1 + K_I), 3.0 dB for the
drawn K_I of 0.41. The split tail gives 2.82 dB there, with the swing up by 49 % and the noise
factor up from 5.4 to 6.3. Toward the top the feedback current falls to its floor of 0.23, and
the tank, already at 1.5 to 1.6 Vpp with the fixed tails alone, nears the core's voltage limit,
so the gain falls to 0.40 dB at 1.6 V. The estimate as drawn stays within 0.30 dB across tuning,
against 2.29 dB with the feedback tails held off.

15 Varactor loss
================

The kit's MOS models carry no gate or channel resistance, so the simulated varactors are
lossless. ``make varactor-q`` runs the varactor_q bench on the schematic at tt, ss_cold and
ff_hot (commit a538548, 20 s). At each Vc it reads, at the enabled operating point, each slice's
gate capacitance, its smooth overdrive V_ov (BSIM4's vgsteff) and the slope s = dV_ov/dV_GS from
20 mV of Vc either side, and it takes the held tank's small-signal resonance f0 as the frequency
of every Q. The poly Q follows from 48.2 ohm/sq and fingers of 4 um contacted at both ends. The
channel Q is 12 mu V_ov / (w L^2) for a fully inverted channel. Near threshold only the share s of
the oxide capacitance is inversion charge, at an overdrive of V_ov / s, so that branch's Q is
referred to the whole gate capacitance, and the loss vanishes in depletion. The mobility is U0 of
the bin in use (L of 0.5 to 1 um and 3 to 5 um a finger, as ngspice bins under ngbehavior=hsa),
taken to temperature by UTE: 134, 123 and 143 cm2/Vs at tt, ss_cold and ff_hot. ngspice exposes
no ueff. Each slice's series resistance against its gate and coupling MIM gives the slice Q, and
the last column is the differential parallel resistance of all slices across one tank.

.. list-table:: Slice Q and the varactors' parallel resistance (make varactor-q, commit a538548)
   :header-rows: 1

   * - Corner
     - Vc (V)
     - f0 (GHz)
     - Q poly, slice 1 / 2
     - Q channel, slice 1 / 2
     - Q slice, 1 / 2
     - R_p varactors (ohm)
   * - tt
     - 0.2
     - 2.307
     - 149 / 153
     - 14.3 / 11.1
     - 22.2 / 17.4
     - 1223
   * - tt
     - 0.55
     - 2.374
     - 158 / 200
     - 7.41 / 5.43
     - 11.6 / 7.94
     - 660
   * - tt
     - 0.9
     - 2.552
     - 185 / 379
     - 5.01 / 53.8
     - 7.35 / 58.7
     - 598
   * - tt
     - 1.25
     - 2.806
     - 261 / 451
     - 15.4 / > 10000
     - 19.4 / 528
     - 1951
   * - tt
     - 1.6
     - 3.010
     - 367 / 354
     - 133 / > 10000
     - 119 / 433
     - 14428
   * - ss_cold
     - 0.2
     - 2.262
     - 153 / 175
     - 8.87 / 4.27
     - 13.6 / 6.41
     - 648
   * - ss_cold
     - 0.55
     - 2.409
     - 167 / 369
     - 3.92 / 44.3
     - 5.87 / 49.0
     - 443
   * - ss_cold
     - 0.9
     - 2.677
     - 236 / 507
     - 11.0 / > 10000
     - 14.1 / 572
     - 1302
   * - ss_cold
     - 1.25
     - 2.973
     - 379 / 392
     - 124 / > 10000
     - 111 / 463
     - 13756
   * - ss_cold
     - 1.6
     - 3.016
     - 450 / 271
     - 9189 / > 10000
     - 496 / 341
     - 47000
   * - ff_hot
     - 0.2
     - 2.231
     - 153 / 153
     - 20.8 / 21.1
     - 29.8 / 30.1
     - 1711
   * - ff_hot
     - 0.55
     - 2.268
     - 160 / 170
     - 12.6 / 9.06
     - 18.5 / 13.3
     - 1013
   * - ff_hot
     - 0.9
     - 2.370
     - 176 / 245
     - 6.82 / 8.61
     - 9.95 / 11.4
     - 657
   * - ff_hot
     - 1.25
     - 2.561
     - 215 / 404
     - 7.11 / 136
     - 9.56 / 123
     - 833
   * - ff_hot
     - 1.6
     - 2.777
     - 294 / 427
     - 22.7 / > 10000
     - 26.6 / 500
     - 2852

The poly gate keeps a Q of 149 or more everywhere, so the channel sets the loss. Slice 1's
channel Q falls to 3.9 at ss_cold, Vc = 0.55 V, where its gates cross threshold, and the slices'
least R_p over the band is 443 ohm there (434 ohm at Vc = 0.6 V in a 0.1 V sweep of the same bench).
That point sizes the loss resistor, 430 ohm across each tank, which was tried in the top level
and then kept out of the benches (section 15.1).

U0 is the low-field mobility. The bench also prints the mobility that slice 1's own channel
conductance at V_DS = 0 implies at its strongest inversion: 102, 128 and 88 cm2/Vs at tt, ss_cold
and ff_hot. With those values and the effective length, the same records give a least R_p of 402,
393 and 383 ohm, so the estimate on U0 is optimistic by up to 40 % in channel Q at ff_hot.

15.1 Tank resistance with the loss resistor
-------------------------------------------

``make tank-ac`` was run at both Vc ends on the schematic at tt
(``TANK_AC_ARGS="tank_ac osc --corner tt --at vc=0.2,1.6 --schematic -j 2"``), on commit d52444a
without the resistor (recorded as ``tank-ac-lossless.txt``) and on commit 96cc838 with it
(``tank-ac.txt``). The table gives R_p of the held I tank and the osc bench's swing.

.. list-table:: Tank R_p and swing at tt with and without the loss resistor
   :header-rows: 1

   * - Vc (V)
     - Resonance (GHz)
     - R_p without / with (ohm)
     - Swing without / with (Vpp)
   * - 0.2
     - 2.307
     - 441.4 / 217.8
     - 1.500 / 0.006
   * - 1.6
     - 3.010
     - 437.6 / 216.9
     - 1.266 / none

With 430 ohm across each tank R_p halves, and the cores no longer oscillate at tt: the 1 mV seed
has grown to 6 mV by the end of the osc window at Vc = 0.2 V, and at 1.6 V no steady oscillation
forms. The resistor holds the least Q at every Vc, which is pessimistic away from the worst point.
Two runs on copies of commit 96cc838 with the resistor set to the local estimate at tt
(``signoff sim signoff/cadiq.toml osc --corner tt --schematic``) give 0.960 Vpp at Vc = 0.2 V with
1220 ohm and 0.498 Vpp at Vc = 0.9 V with 600 ohm, below the 0.6 Vpp limit, so the middle of the
band misses the swing row even at tt once the channel's loss is counted (design notes 1.14).
The resistor was therefore taken out of the top level again until the cores are sized for it,
and every other record of this document is taken without it.
16 Tuning port
==============

The tuning-port runs drive the fixture's tuning node with an AC source at the enabled
operating point and reads the mean gate of each varactor slice and the weighted tail line per
volt of VC, from 1 Hz (taken as DC) and from 1 kHz to 1 MHz. Each path is weighted by the slope
that the fm bench's four transients give it, and the sum is K_VCO(f). An ammeter in the macro's
VC lead gives the input capacitance at 100 kHz. The runs were first a bench of their own and
now sit in the fm bench, after the same slope transients, so the sign-off's rows take them at
the fm bench's eight Vc points. The runs below are on the schematic of commit e1d7b57, with the
compensated taps before they were retuned for the drawn core, and the table gives the largest deviation of
K_VCO(f)/K_VCO(0) in magnitude (dB, signed) and its largest lag (degrees).

.. list-table::
   :header-rows: 1

   * - Vc (V)
     - tt: gain, lag
     - ss_cold: gain, lag
     - ff_hot: gain, lag
     - K_VCO at DC, tt / ss_cold / ff_hot (GHz/V)
     - C_in, tt (pF)
   * - 0.2
     - -0.63, 2.9
     - -0.44, 3.5
     - -0.49, 3.6
     - 0.109 / 0.238 / 0.067
     - 21.1
   * - 0.55
     - -0.26, 2.8
     - 0.08, 3.1
     - -0.35, 3.6
     - 0.332 / 0.533 / 0.185
     - 20.4
   * - 0.9
     - -0.07, 2.5
     - 0.31, 2.7
     - -0.14, 3.4
     - 0.566 / 0.655 / 0.417
     - 19.1
   * - 1.25
     - 0.43, 2.2
     - 0.99, 2.4
     - 0.22, 3.1
     - 0.572 / 0.509 / 0.549
     - 18.1
   * - 1.6
     - 1.01, 1.9
     - -4.73, 15.4
     - 0.67, 2.8
     - 0.328 / -0.052 / 0.465
     - 17.6

The lag stays under 3.7 degrees wherever K_VCO is not near zero, so every pole of the path lies
well above 6 MHz. The magnitude is not flat. Each tap is compensated for one value of its
slice's gate capacitance, which falls as Vc rises, so above the tap's corner (near 5 kHz) the
gates form a shelf against their DC ratio. At tt and 100 kHz the slice-1 gates sit 0.62 dB below
it at Vc = 0.2 V and 0.79 dB above it at 1.6 V, and the slice-2 gates 0.62 dB below at 0.2 V and
within 0.1 dB from 0.9 V up. At ss_cold, Vc = 1.6 V, the tuning curve folds back and the two
slices' slopes nearly cancel (0.35 and -0.29 GHz/V), so the small residual K_VCO amplifies the
shelves to -4.7 dB and 15 degrees. The feedback source's low-pass carries 2 % of K_VCO at
most. The input capacitance is 17.6 to 22.9 pF over the three corners, against 50 pF.

``make tuning-tone`` checks the AC figure against the running oscillator at tt, Vc = 0.9 V. A
3.24 mV tone at 1 MHz on node VC modulated the tank by 1.877 MHz, which is 0.29 dB above the AC
prediction at 1 MHz and within 0.02 degrees of its phase. The slopes applied to the gates' and
tail line's own tones agree with the modulation within 0.16 dB, so about half of the difference
is in the slopes and half in the path.

The tone records of section 8 and of this section were made while the fm bench's slope runs
still started at the enable edge and read from 57 to 65 ns. The slope runs now start from the
enabled operating point and read from 26 to 34 ns (design notes 7.2), and neither tone bench has
been run again since.

17 Enable settling
==================

The steady-state benches start settled (benches/settle.inc, and the fm and tune benches from the
enabled operating point), so none of them shows what a real enable edge does to the frequency.
``make enable-settling`` records it at tt and ss_cold, Vc = 0.9 V, on the schematic (the drawn
core leaves the feedback source's low-pass node and the reference tap unlabelled, so its
extraction has no names for them). Each run takes three steps in the bench's own folder: the fm
bench's slope runs give K1, K2 and the tail pushing P; a run from the enable edge at 1 ns with
no holds goes to 60 ns, past the bypass timer; and a run of the bias network alone starts from
the whole-cycle means of that run's last 8 ns on every node behind a large RC (VC and the loop
filter, the taps, the eight gates, the feedback low-pass, the tail gate lines, the timer and the
reference filter), with each tank node tied through 1 ohm to its running mean, so that the
tanks stop while the gates' coupling MIMs see the running common mode. The frequency offset is
K1 dG1 + K2 dG2 + P dX against the enabled operating point.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset at 60 ns, transient / model
     - Offset at 10 us
     - Offset at 50 us
     - Within 100 kHz after
   * - tt
     - -9.6 / -9.9 MHz
     - -5.0 MHz
     - -1.2 MHz
     - 121 us
   * - ss_cold
     - -35.6 / -32.9 MHz
     - -18.1 MHz
     - -5.3 MHz
     - 177 us

The enable edge kicks the gates 10 mV (tt) and 26 mV (ss_cold) below their bias through the
coupling MIMs, and the taps hold the charge: the offset falls with a time constant near 30 us,
the taps' resistance against the gates and the compensation MIMs. A PLL around the macro
can track this drift through the tuning port, which stays flat to 1 MHz (section 16), by moving
VC over the first 200 us; no PLL is simulated here, so the loop's own settling is not checked. At 60 ns the
model reads 3 % more (tt) and 8 % less (ss_cold) than the transient's own frequency: the tank's
amplitude and the tail lines are still moving there, 20 ns after the bypass lets go, and the
gates carry the simulator's capmod offset (design notes 2.8). The records are in
``doc/results/enable-settling.txt``.

18 Start-up after power-up
==========================

While EN is low the bypass ties the filtered tail gates to their diodes, so after power-up they
settle with the reference filter on NBF. The powerup bench ramps VDD and IREF from 0 in 20 ns
with VC held by the fixture's loop filter, runs to the enable time in coarse steps, and then
runs the startup deck from the state that the ramp left, with EN either rising 2 ns later or
tied to VDD from the start, so that only the 1 mV kick marks the start. The project row
startup_powerup judges edges 20 and 30 us after the ramp at every corner. ``make
power-up-early`` runs the bench with the edge at 5 and 10 us at every corner, and ``make
power-up-tied`` runs it with EN tied high at tt, the kick 10 to 60 us after the ramp. The
table gives t90 from the edge or kick and the smaller tank's swing at the end of the 68 ns
record. A tank that has not started by then is shown as "none".

.. list-table::
   :header-rows: 1

   * - Case
     - Corner
     - Vc = 0.2 V
     - Vc = 1.6 V
   * - EN at 5 us
     - tt, ss_cold, ff_hot
     - none
     - none
   * - EN at 5 us
     - ss_hot
     - 36.1 ns, 0.74 Vpp
     - 24.0 ns, 0.97 Vpp
   * - EN at 5 us
     - ff_cold
     - 26.4 ns, 0.64 Vpp
     - 18.7 ns, 0.81 Vpp
   * - EN at 10 us
     - tt
     - 17.2 ns, 1.25 Vpp
     - 12.7 ns, 1.55 Vpp
   * - EN at 10 us
     - ff_hot
     - 56.4 ns, 0.62 Vpp
     - 20.7 ns, 1.01 Vpp
   * - EN tied, kick at 10 and 20 us
     - tt
     - none
     - none
   * - EN tied, kick at 40 us
     - tt
     - none
     - 37.7 ns, 0.63 Vpp
   * - EN tied, kick at 60 us
     - tt
     - 21.8 ns, 1.12 Vpp
     - 11.7 ns, 1.44 Vpp

At 5 and 10 us the reference filter on NBF is still charging, and the tail gates follow it
through PBC: at ff_hot, 10 us after the ramp, PBCF reads 0.840 V against 0.805 V at 20 us (the
startup_powerup row's runs at every corner, ``signoff sim signoff/cadiq.toml powerup`` on
commit 9104ffd). The other corners at 10 us start within 21.6 ns. With EN tied high the bypass
timer runs out during the ramp itself, before the reference filter has begun to charge, and the
tail gates then relax through their 1 Mohm filters (PBCF reads 1.27, 0.90, 0.69 and 0.63 V at
10, 20, 40 and 60 us at tt, against 0.61 V with EN low). A kick at 20 us therefore starts
neither end, one at 40 us only Vc = 1.6 V, and one at 60 us both. The records are in
``doc/results/power-up-early.txt`` and ``doc/results/power-up-tied.txt``.
