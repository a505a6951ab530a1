=========================
Cadiq characterisation
=========================

The sweeps below run outside CI as make targets, at the corners that each names. Each target
writes what ``signoff sim`` printed to ``doc/results/``, where the file's first line names the
target. The figures here were copied from those files. Sections 2, 7 and 9 to 11 were run on
the current circuit, with the drawn core extracted, and section 8 on the schematic before the last
changes. Sections 1 and 3 to 6 were run on the first
circuit, on the schematic with estimated wire loads, and have not been run again since the bias
network, the tail filters and the coupling ratio changed.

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
(commit 928058b).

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
     - 2.225
     - 2.307
     - 2.475
     - 2.605
     - 2.687
     - 0.46 GHz/V
   * - ss_cold
     - 2.191
     - 2.335
     - 2.525
     - 2.629
     - 2.675
     - 0.50 GHz/V
   * - ss_hot
     - 2.304
     - 2.392
     - 2.550
     - 2.666
     - 2.738
     - 0.43 GHz/V
   * - ff_cold
     - 2.276
     - 2.346
     - 2.522
     - 2.670
     - 2.761
     - 0.53 GHz/V
   * - ff_hot
     - 2.158
     - 2.205
     - 2.329
     - 2.457
     - 2.567
     - 0.43 GHz/V

The curve is monotonic at every corner, so the fold-back of the first circuit at ss_cold (design
notes 1.8) is gone. The same sweep prints the quadrature error without mismatch: within 0.33
degree at both Vc ends at every corner, and up to 0.71 degree at ss_cold, Vc = 1.1 V, where the
slope is steep and the small I/Q asymmetry of the drawn coupling routes shows most.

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
extraction (commit 3c7a6cc). The table below gives the swing of the smaller tank.

.. list-table::
   :header-rows: 1

   * - Vc (V)
     - Swing at 50 uA (Vpp)
     - Swing at 55 uA (Vpp)
     - Change
   * - 0.2
     - 1.025
     - 1.156
     - +12.7 %
   * - 0.55
     - 1.125
     - 1.254
     - +11.5 %
   * - 0.9
     - 1.396
     - 1.513
     - +8.4 %
   * - 1.25
     - 1.708
     - 1.812
     - +6.1 %
   * - 1.6
     - 1.913
     - 2.007
     - +5.0 %

The cores are current-limited up to Vc = 0.9 V. Above it the feedback tail adds its current while
the tank already swings 1.7 to 1.9 Vpp, and the step buys less swing, so the core nears its
voltage limit there. The first circuit, at lower swing, had 7.0 % at 1.25 V and 9.7 % at 1.6 V.
Both points are listed as open.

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
Vc ends, on the extraction (commit 74602c7, 124 runs in 22 minutes on six cores). The sign-off's
quad_error row covers tt. The table below gives the mean plus and minus 3 sigma, and the record
lists every sample's figure.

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
     - 1.20
     - -3.83
     - 3.35
     - -0.064
   * - ss_cold
     - 1.6
     - 1.01
     - -3.46
     - 2.61
     - -0.317
   * - ff_hot
     - 0.2
     - 1.10
     - -3.43
     - 3.18
     - -0.049
   * - ff_hot
     - 1.6
     - 2.23
     - -7.11
     - 6.29
     - -0.158

Three of the four points hold the 5 degree limit with 1.2 to 1.6 degrees of margin. At ff_hot and
Vc = 1.6 V the sigma doubles and the 3 sigma range reaches -7.11 degrees, so the limit is missed
there. This is listed as open (design notes 1.12).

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
(circuit of commit 3c7a6cc, 25 runs in 13.5 minutes on two cores). The table gives the smaller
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
     - 1.025
     - 1.125
     - 1.396
     - 1.708
     - 1.913
   * - ss_cold
     - 1.093
     - 1.267
     - 1.554
     - 1.858
     - 2.011
   * - ss_hot
     - 1.032
     - 1.144
     - 1.419
     - 1.724
     - 1.914
   * - ff_cold
     - 1.165
     - 1.239
     - 1.505
     - 1.827
     - 2.016
   * - ff_hot
     - 0.730
     - 0.793
     - 1.020
     - 1.327
     - 1.575

The swing is smallest at ff_hot and Vc = 0.2 V, 0.13 Vpp above the 0.6 Vpp floor. The same runs
give the largest device voltage as 1.935 V (ff_cold, 1.6 V). Note that the gates are not settled
in this window: the gate offset reaches 84.0 mV at ss_cold and 1.25 V, which is the open
gate_settled case, so the swing at the upper Vc points is taken on a tank still recovering from
the enable edge. The target exits non-zero because gate_settled is missed.

10 Start-up envelope
====================

``make startup-envelope`` runs the startup bench at tt at both Vc ends (circuit of commit
3c7a6cc, two runs in 104 s), and ``benches/envelope.py`` then reads the I tank's saved waveform
of each run. It takes the peak to peak of every cycle after the enable edge and interpolates it
on a 0.5 ns grid, which is appended to the record. The time to 90 % is 24.0 ns at Vc = 0.2 V and
9.6 ns at 1.6 V. At Vc = 0.2 V the I envelope first falls to about 0.2 mV near 3.5 ns, because
the seed kicks Q a quarter period ahead of I and the wrong sequence decays before the intended
one grows.

11 Supply pushing
=================

``make pushing`` runs the push bench at tt from Vc = 0.2 to 1.6 V in 0.2 V steps on the
extraction (circuit of commit 3c7a6cc, eight runs in 2.5 minutes on three cores). Each run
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
     - 2.222
     - -99
     - -94
     - 28.4
   * - 0.4
     - 2.250
     - -193
     - -186
     - 14.6
   * - 0.6
     - 2.303
     - -347
     - -324
     - 8.1
   * - 0.8
     - 2.380
     - -507
     - -433
     - 5.6
   * - 1.0
     - 2.471
     - -611
     - -479
     - 4.6
   * - 1.2
     - 2.560
     - -615
     - -440
     - 4.6
   * - 1.4
     - 2.634
     - -527
     - -337
     - 5.4
   * - 1.6
     - 2.681
     - -377
     - -206
     - 7.5

The varactors' n-wells are on VDD, so a supply step changes every varactor's V_SG unless its gate
follows. The gates are coupled to the tanks, whose common mode follows VDD only in part, so the
fast pushing is about 0.65 times K_g (the fm bench's slope per volt of all eight gates). Near
Vc = 1.1 V the macro needs a supply with under 4.6 nV/rtHz at 1 MHz, which only a dedicated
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
     - phase-noise.txt
     - Leeson estimate and FM part against Vc at tt

The phase-noise plot is not drawn yet, because the leeson bench has no record. ``doc/plots.py``
holds its function, which reads ``leeson.pn_dbc_hz`` from phase-noise.txt and the FM part from
pushing.txt, and ``make plots`` reports it as not drawn.
