=======================
Cadiq design review
=======================

The plan was reviewed before design work, and reviewed again later against the specification.
The table below keeps each finding with its failing case, its severity, the fix that the design
carries, and the test or run of this project that covers it. Severity is "blocks" (a row of the
specification fails), "margin" (a target or the stretch row is lost) or "minor".

1 First review (DR1 to DR13)
============================

The findings are listed in the order of the review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Standard pfet_01v8 cross pairs at ss_cold, 1.7 V: V_GS,N + V_SG,P leaves no tail headroom, so the cores are not current-limited.
     - blocks
     - Cross pairs in nfet_01v8_lvt and pfet_01v8_lvt, the PMOS pair in its own n-well on the tail node.
     - The tail bench (``make tail-margins``) prints the smallest V_SD - V_dsat of all four tail devices over the cycle at every corner and five Vc points. It probes devices by name, so it runs on the schematic only, and nothing checks the margins on the extraction, whose devices are renumbered; the schematic's margins stand in for them. ``make iref-step`` records the swing at 50 and 55 uA of IREF on the extracted core: 8.4 to 12.7 % up to Vc = 0.9 V, 6.1 % at 1.25 V and 5.0 % at 1.6 V, where the core nears its voltage limit, which is listed as open.
   * - DR2
     - A current-limited core swings (4/pi) I R_p, so 2.1 mA per core overstresses the ff corners.
     - blocks
     - Tails of 1.0 mA fixed plus up to 0.4 mA feedback, with R_p near 470 ohm, for 1.1 to 1.6 Vpp.
     - Rows swing and stress (osc) at all five corners and five Vc values.
   * - DR3
     - Varactor gate at 0.2 V against a 1.9 V well, plus its share of the swing, exceeds 1.98 V.
     - blocks
     - Gate bias from two taps that keep a positive floor and stay below VDD (design notes 1.9), coupling MIMs 1.3 times the varactor's Cmax.
     - Row stress: the osc post script walks every kit device of the macro, gate to well of each varactor included, at both ff corners and all Vc values.
   * - DR4
     - A gate on VC itself nears flat-band at Vc = 1.6 V and 1.7 V, so the tuning curve folds back.
     - blocks
     - Two varactor slices on two taps, one of which follows the PMOS threshold through VREF (design notes 1.9).
     - Rows tune_bottom and tune_top at every corner. ``make tuning-curve`` checks monotonic tuning in 0.1 V steps at every corner, on the extraction: monotonic everywhere (characterisation report, section 2).
   * - DR5
     - The cap_mim_m3_1 corners move 12.5 to 13.6 % with the edge term, leaving little margin at the tuning edges.
     - blocks
     - Nominal span about 2.22 to 2.80 GHz at tt, wider than the plan's 2.22 to 2.68 GHz.
     - Rows tune_bottom and tune_top at all five corners.
   * - DR6
     - A PMOS tail on the filtered Vc sits in triode at low Vc and gives K_I of 0.15 to 0.76 over corners.
     - blocks
     - A degenerated transconductor on the filtered Vc, clamped at one unit of the reference, mirrored back against a fixed unit into a feedback tail sized like the fixed one, so K_I falls from 0.41 at the bottom of the band to 0.22 from Vc = 1 V up (design notes 1.13).
     - The tail bench (``make tail-margins``, schematic only, since it probes devices by name) prints K_I and the tail margins at every corner and Vc; the leeson bench reads K_I on the extraction at every corner from the tails' currents. ``make tank-ac`` records R_p against Vc.
   * - DR7
     - A bare PMOS feedback source spreads the phase noise by 2.3 dB at tt.
     - margin
     - K_I shaped by the transconductor over the varactor's transition.
     - Not covered yet: the Leeson model (row pn_spread) comes with the model.
   * - DR8
     - PBC parked at VDD needs 27 to 44 ns to slew onto the tail gates, so t90 exceeds 50 ns at ss_cold.
     - blocks
     - PBC, NBF and the transconductor stay biased while disabled. The enable switches sit on the tail drains, so the tail sources and gates do not move at the enable edge.
     - Row startup at all corners, both Vc ends.
   * - DR9
     - An initial condition on the tank releases a larger ring through the coil, which flatters t90.
     - blocks (false pass)
     - The seed is a 1.5 fC charge step (1 mV) across each tank at the enable edge.
     - ``make seed-halving`` records t90 at the full and half seed.
   * - DR10
     - With plain parallel coupling both sequences grow at almost the same rate, so a start can lock with Q leading.
     - blocks
     - Coupling gates behind res_high_po, against their Cgs, for a lag of 42 to 49 degrees at k = 0.75 (tt, from the osc runs of the clean-clone sign-off run).
     - The quad, lo and startup benches seed Q leading I; the quadrature rows then show I leading. ``make wrong-sequence`` and row sequence_recovery start from a full-amplitude wrong sequence.
   * - DR11
     - k = 0.25 gives m near 0.1 and about 10 degrees of error at 3 sigma.
     - blocks
     - k = 1.0. The error turned out to be set by the coupling resistors' head mismatch, by AM-to-PM in the varactor and by the coupling lag, not by the tank mismatch alone (design notes 1.5, 1.6 and 1.11).
     - Row quad_error (30 samples at tt) on the extraction, and ``make quad-corners`` at ss_cold and ff_hot. ``make quad-k`` recorded the error at k = 0.75 and k = 0.25 on the first circuit, where one sample of 30 locks in the wrong sequence.
   * - DR12
     - Back-to-back windows and a tester that reads at done see a doubled or short count.
     - blocks
     - Count cleared on the synchronised rising edge, done one clk16 after the synchronised falling edge, pass registered with it.
     - The Icarus bench (row logic_bench) runs back-to-back windows, eight window phases, a window held through reset and reads count at done.
   * - DR13
     - The whole sign-off may exceed the 30-minute aim on 8 cores.
     - minor
     - Transients end when their measurements end, and only the needed nodes are saved.
     - The README records the wall time of the whole run.

2 Second review (R1 to R3)
==========================

Three further cases were found by reading the plan and the specification. Each was run on the
built circuit and is kept below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At enable the tank common mode steps by several hundred mV, and the coupling MIMs kick the varactor gates, which recover only through the divider in microseconds. Benches of some tens of ns then measure an unsettled tank.
     - blocks (false pass)
     - The tank nodes are held at a replica of the running common mode while disabled, with footer switches so that the held tank draws no current. The replica density is set to the oscillating common mode.
     - Row gate_settled, judged since R7 against each gate's own DC bias before the enable edge. It is not met (design notes 2.5).
   * - R2
     - With m = 0.3, a coupling lag under 17.5 degrees leaves the wrong sequence stable, and a large kick at enable can lock it.
     - blocks
     - m is 0.14 to 0.18 at k = 0.75 (fundamental current ratio of the coupling device to the cross pair at tt, from the osc runs of the clean-clone sign-off run) against a coupling lag of 42 to 49 degrees, so sin(lag) is about four times m.
     - Row sequence_recovery: the wrongseq bench drives both tanks at full amplitude in the wrong sequence for 15 ns, releases them and reads the quadrature error 42 to 45 ns later at every corner. A surviving wrong sequence reads near 180 degrees, the intended one within a few degrees.
   * - R3
     - clk16 stops after a passing window, the next window never reaches the synchroniser, and done and pass of the old window survive.
     - blocks
     - done and pass are cleared asynchronously while the raw window pin is high.
     - The Icarus bench stops clk16 after a passing window and expects done and pass to stay low through the next window.

3 Review of the first circuit (R4 to R10)
=========================================

The first circuit was reviewed as a netlist and as waveforms. Each case below was then run on the
circuit as changed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4
     - The FM from the varactor gate resistors and the divider tap sets the phase noise at 1 MHz near the steepest Vc, and the Leeson estimate cannot see it.
     - blocks
     - Two varactor slices on two shared taps flatten the tuning curve, the gate resistors are 300 and 600 kohm, and the taps are filtered by MIMs.
     - Bench fm and the project row pn_fm (at most -110 dBc/Hz) at every corner, Vc from 0.2 to 1.6 V in 0.2 V steps. ``make fm-tone`` checks the bench's sum against injected tones at tt and ss_cold.
   * - R5
     - With Vc at 0 V the divider puts the varactor gates at 0 V, and drain to gate reaches 2.06 V at ff_cold.
     - blocks
     - Both taps keep a positive floor at Vc = 0 (VREF and VDD terms).
     - Project row stress_rails: the osc bench's stress at Vc = 0.0 and 1.7 V, every corner.
   * - R6
     - quad_error at tt, Vc = 0.2 V, uses 4.6 of its 5 degrees on the schematic.
     - margin
     - See the design notes, 1.11.
     - Row quad_error at tt. ``make quad-corners`` records 30 samples at ss_cold and ff_hot, both Vc ends.
   * - R7
     - gate_settled compared a gate with its tap, which the gates' own charge also moves, and the time constant that 5 mV needs conflicts with pn_fm.
     - blocks
     - The row judges each gate against its own DC bias before the enable edge, and the osc bench prints the frequency drift across its window. The row is not met yet (design notes, 2.5).
     - Row gate_settled and the osc figure drift_mhz, every corner.
   * - R8
     - Noise of the bias lines moves the tail currents, and with them the tank common mode and the varactor gates, in no bench.
     - blocks
     - NBF filtered at 71 kHz, tail gates behind 1 Mohm, bypassed while disabled and for about 40 ns after the enable edge (design notes, 2.3, 2.4 and 2.9).
     - The fm bench includes the tail terms, from .noise of the filtered tail gates times the pushing of a 1 % IREF step.
   * - R9
     - Flattening the curve moves slope to the Vc ends, where quad_error is judged, and per-tank offsets give I and Q different gate bias.
     - blocks
     - One pair of taps shared by I and Q, with positive floors.
     - stress_rails, quad_error at both Vc ends, and ``make tuning-curve``, which also fails on a 0.1 V step steeper than 0.6 GHz/V.
   * - R10
     - Device probes by name, ideal wire loads inside the core, and one coupling pair crossing alone all break or bias the extracted rows.
     - blocks
     - Tail probes moved to the schematic-only bench tail, wire loads moved to the top level, cores written out flat, and a dummy crossover on the other coupling pair.
     - LVS through signoff on the drawn core, and the project row quad_nominal on the extraction, both Vc ends, every corner.

4 Review of the drawn core (R11 to R14)
=======================================

The extracted core was reviewed against the records of its characterisation. Each case below
names the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The varactor wells sit on VDD and the gates follow the supply only through their coupling, so a supply step pushes the frequency by up to -605 MHz/V at 1 MHz (tt, Vc = 1.2 V, commit affba1f). Supply noise above 4.7 nV/rtHz at 1 MHz then puts the supply's FM term within 10 dB of the phase-noise limit.
     - major
     - None in the macro. The datasheet states the pushing across tuning and the supply noise density that the radio's regulator must meet.
     - ``make pushing`` (push bench, fast and settled 50 mV steps at tt), datasheet section 6.
   * - R12
     - At ff_hot and Vc = 1.6 V the quadrature error's sigma doubles to 2.23 degrees and the 3 sigma range reaches -7.11 to 6.29 degrees, outside 5 degrees. The error follows the I and Q amplitude difference, since the cores are current-limited there. With the feedback source turned (commit affba1f) it reads -6.88 to 7.51 degrees there, and ss_cold at Vc = 0.2 V, with 41 % more tail current, reads -5.19 to 5.80 degrees.
     - major
     - Not fixed. Listed as open (design notes 1.12).
     - ``make quad-corners`` (30 samples at ss_cold and ff_hot, both Vc ends, extraction).
   * - R13
     - A 10 % IREF step moves the swing by only 6.9 % at Vc = 1.25 V and 6.3 % at 1.6 V (commit affba1f; 6.1 and 5.0 % before the feedback source was turned), because the tank swings 1.75 to 1.84 Vpp there and the core nears its voltage limit.
     - minor
     - Not fixed. Listed as open.
     - ``make iref-step`` on the extraction.
   * - R14
     - R_p of the extracted tank rises from 434 ohm at Vc = 0.2 V to 651 ohm at 1.6 V (tt), so the feedback tail, whose K_I rises with Vc, adds current where R_p is highest. The Leeson estimate then spreads by 2.3 to 4.4 dB across tuning, best at the top, instead of staying flat. With the feedback tails lost, the osc bench still meets swing and stress (tt and ff_hot, Vc = 0.2 and 1.6 V, on a patched copy), and the worst phase noise is set at the low end, where the tails do not act, so losing them is seen only by pn_spread, a stretch row.
     - major
     - Fixed: the feedback diode now carries one unit less the transconductor's current, so K_I falls from 0.41 at the bottom of the band to a floor of 0.22 from Vc = 1 V up (design notes 1.13, two shapes tried). pn_spread reads 0.30 dB at tt and 0.85 dB at worst (ss_cold), and the split tail is worth 2.82 dB at Vc = 0.2 V (commit affba1f, leeson bench at each corner). The six-unit PBC diode fault is no longer caught, since the feedback tails keep their current, and is listed as a miss; a PBC sink drawn at L = 5 um is the circuit fault that the startup row catches (on a patched copy its cores have not started by the end of the record at seven of the ten points, design notes 7.2).
     - The leeson bench prints K_I, R_p and the Leeson estimate at five Vc points; ``make split-tail`` records the estimate with the feedback tails held off.


5 Review of the drawn core's tuning port, losses and settling (R15 to R21)
=========================================================================

The drawn core was reviewed as a PLL would see it, with the varactor loss that the kit's models
leave out, and with the benches' settling read against a long transient.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - VC reached the varactors through taps of about 0.5 Mohm against 12 pF and gate resistors of 0.3 to 0.6 Mohm, so the path from VC to a slice-1 gate was 30 dB down at 100 kHz and no PLL faster than a few kHz could close around the macro.
     - blocks
     - Compensated taps (CV1 and CV2 across the upper tap resistors, the gates as the lower capacitance) and gate resistors of 2 and 6 kohm (design notes 2.7).
     - Project rows tuning_port and tuning_port_lag (tuning_port bench, every corner, five Vc points), ``make tuning-tone`` (1 MHz tone on VC at tt).
   * - R16
     - The varactors were lossless in simulation. The 10 um fingers contacted at one end gave a poly Q near 9, and the L = 0.5 um channel a Q of 4 to 15 across the band.
     - blocks
     - Fingers of 4 um contacted at both ends (poly Q of 149 or more). The channel's loss is estimated (model/tank.py, varactor_q bench) and puts about 430 ohm across each tank at the worst point; with it the cores do not start, so the estimate is not yet in the benches and the item is open (design notes 1.14, 1.15).
     - ``make varactor-q``, ``make varactor-cv``, tests/test_varactor_q.py; open in the pending list.
   * - R17
     - The steady-state benches measured an unsettled tank, up to 82 mV off the gates' bias in the window.
     - blocks
     - Benches hold VC, the taps, the tail gate lines and the gates at their operating point through damped chokes until 55 ns; the offset is read over whole cycles (design notes 2.8).
     - Project row gate_settled (osc bench, every corner, five Vc points). The real enable settling is recorded by make enable-settling at tt and ss_cold, Vc = 0.9 V, on the schematic: within 100 kHz of settled after 121 and 177 us (characterisation section 17).
   * - R18
     - The quadrature budget at the corners and the coils' matching.
     - blocks
     - Not taken up here.
     - ``make quad-corners`` (recorded on an earlier circuit); open in the pending list.
   * - R19
     - The FM term scales only the tail line by a running tone.
     - blocks
     - Not taken up here.
     - fm bench as it stands.
   * - R20
     - The datasheet's table came from an earlier circuit under texts that its figures contradicted.
     - minor
     - The table and the known limits are generated from the run that the README names, and the texts were checked against the records.
     - ``make electrical``; doc/datasheet.rst.
   * - R21
     - The bypass timer was set partly by drawn wiring, so the schematic released sooner than the drawn core.
     - margin
     - The timer has its own 1 pF MIM, 18.6 times the 54 fF of wiring on END in the extraction, against 38 kohm.
     - startup and fm benches, schematic and extraction alike; doc/layout.rst.

6 Later finding (R22)
=====================

One fault was found after the reviews, by a supply ramp that no bench had run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - An enable edge 20 us after power-up started the cores late, since the tail-gate bypass was open while disabled.
     - blocks
     - Bypass closed whenever EN is low (design notes 2.9).
     - Project row startup_powerup.
