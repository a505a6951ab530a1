=========================
Cadiq characterisation
=========================

The sweeps below run outside CI as make targets, on the schematic with estimated wire loads, at
the corners that each names. Each target writes what ``signoff sim`` printed to
``doc/results/``, where the file's first line names the target. The figures here were copied from
those files.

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

``make tuning-curve`` runs the quad bench without mismatch in 0.1 V steps at every corner and
checks that the frequency rises with Vc. The table gives the frequencies in GHz at five of the fifteen steps.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.2 V
     - 0.6 V
     - 1.0 V
     - 1.3 V
     - 1.6 V
     - Monotonic
   * - tt
     - 2.221
     - 2.243
     - 2.390
     - 2.644
     - 2.800
     - yes
   * - ss_cold
     - 2.161
     - 2.226
     - 2.581
     - 2.768
     - 2.719
     - no, folds back above 1.3 V
   * - ss_hot
     - 2.304
     - 2.336
     - 2.491
     - 2.721
     - 2.863
     - yes
   * - ff_cold
     - 2.299
     - 2.312
     - 2.445
     - 2.736
     - 2.911
     - yes
   * - ff_hot
     - 2.144
     - 2.156
     - 2.212
     - 2.363
     - 2.585
     - yes

The fold-back at ss_cold is explained in the design notes (1.8) and is listed as open.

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

``make iref-step`` runs the osc bench at tt with 50 uA and 55 uA of IREF.

.. list-table::
   :header-rows: 1

   * - Vc (V)
     - Swing at 50 uA (Vpp)
     - Swing at 55 uA (Vpp)
     - Change
   * - 0.2
     - 1.081
     - 1.206
     - +11.5 %
   * - 0.55
     - 1.112
     - 1.237
     - +11.2 %
   * - 0.9
     - 1.315
     - 1.432
     - +8.9 %
   * - 1.25
     - 1.427
     - 1.528
     - +7.0 %
   * - 1.6
     - 1.197
     - 1.313
     - +9.7 %

The cores are current-limited at four of the five points. At Vc = 1.25 V, where the swing is
largest, the change is 7.0 % against the 8 % that the plan asks for, which is listed as open.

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
