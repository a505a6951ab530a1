# Cadiq

Cadiq is a 2.4 GHz LC quadrature VCO hard macro on SKY130, built from 1.8 V devices, for the
radio of a wireless microcontroller. Two complementary cross-coupled cores are locked in
quadrature by NMOS coupling pairs (k = 1.0), and each core runs from a split PMOS tail: a fixed
mirror sets 1.0 mA, and a feedback source driven by the tuning voltage through an on-chip RC
low-pass adds 0.4 of it at the bottom of the band, where the tank's parallel resistance is
lowest, falling to 0.22 from Vc = 1 V up. Each tank node carries two varactor slices on two
taps that I and Q share, which keeps the tuning slope under 0.6 GHz/V at every corner. The taps
are compensated (a MIM across each upper tap resistor) and the gate resistors are 2 and 6 kohm,
so the tuning port stays flat to 1 MHz for the PLL around the macro, with about 20 pF on VC. The
tail gates and the reference line are filtered well below 1 MHz, so the bias network adds little
FM. CML buffers drive the LO outputs.
In test mode a divider chain makes f/16, and a SystemVerilog counter counts it over a window
supplied by the tester. The core cell is drawn (`layout/cadiq_core.tcl`) and signed off as its
extraction.

## 1 Block diagram

```
 VC ──┬── compensated taps VB1, VB2 ─► varactor slices   RC low-pass ─► transconductor ─► feedback tails
      │
 IREF ─► cadiq_bias ── PBC, NBF, ENB ─► filters ─► cadiq_core: I core ◄─ k = 1.0 ─► Q core
 EN ───►    │   │                                   TIP TIN            TQP TQN ◄── cadiq_ind, two
 TEST_EN ─► │   └─ NBB ─► cadiq_buf ◄─ TIP TIN         cadiq_buf ◄─ TQP TQN
            │               └─► LOIP LOIN                └─► LOQP LOQN
            └─ NBD ─► cadiq_div2 (live, on I)         cadiq_div2 (dummy, on Q)
                           └─► cadiq_c2c ─► cadiq_tspc8 ─► CLK16 ─► cadiq_counter
```

![Drawn core](doc/layout.png)

## 2 Results

Every figure in the first two tables comes from one run of `.ci/run` on a clean clone of commit
ecff9d9 (both configurations, all five corners, on this machine's 8 cores). The core is simulated
as its extraction and the other blocks as schematics with estimated wire loads, since only the
core is drawn yet; the sign-off therefore words each row as met on the schematic. The
phase-noise rows come from the model (the leeson bench), the slack rows from the stock OpenROAD
flow. The main configuration's spec check ended OPEN, with gate_settled its only failed item, which
`signoff/pending` lists. The datasheet (`doc/datasheet.rst`) gives the least, typical and largest
figure of every row of the earlier run of commit 744702d.

| Row | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| tune_bottom | at most 2.36 GHz | 2.223 GHz | 2.303 GHz, ss_hot | extracted core |
| tune_top | at least 2.52 GHz | 2.690 GHz | 2.568 GHz, ff_hot | extracted core |
| quad_error, mean and 3 sigma of 30 samples | -5 to 5 degrees | -4.04 to 3.49 (Vc = 1.6 V) | tt only | extracted core |
| startup | at most 50 ns | 14.3 ns (Vc = 0.2 V) | 23.1 ns, ff_hot, Vc = 0.2 V | extracted core |
| swing | at least 0.6 Vpp | 1.53 Vpp (Vc = 0.2 V) | 1.22 Vpp, ff_hot, Vc = 0.2 V | extracted core |
| stress | at most 1.98 V | 1.808 V | 1.908 V, ff_cold, Vc = 1.6 V | extracted core |
| supply, test mode | at most 20 mA | 10.39 mA (Vc = 0.2 V) | tt only | extracted core |
| count, minus f T / 16 | -1 to 1 counts | -0.51 (Vc = 1.6 V) | -0.92, ss_hot | cosimulation |
| function_tt, LO quadrature error | -5 to 5 degrees | -0.092 | tt only | extracted core |
| function | -5 to 5 degrees | -0.092 | -0.528, ss_cold | extracted core |
| phase_noise, Leeson estimate at 1 MHz | at most -104 dBc/Hz | -120.3 | -118.3, ff_hot | model |
| pn_spread (stretch) | at most 1 dB | 0.31 | 0.83, ss_cold | model |
| agreement, model swing against transient | at most 10 % | 8.6 | 9.77, ff_hot | model |
| logic_bench | 0 failed checks | 0 | no corner | RTL in Icarus |
| setup_slack | at least 0 ns | 0.137 ns (slow library) | no corner | OpenROAD flow |
| hold_slack | at least 0 ns | 0.115 ns (fast library) | no corner | OpenROAD flow |
| routed | 0 violations | 0 | no corner | OpenROAD flow |

The project adds rows of its own, from the design reviews, judged in the same run.

| Row | Limit | tt | Worst of the corners | Status |
|---|---|---|---|---|
| pn_total, Leeson with the FM part | at most -104 dBc/Hz | -114.2 dBc/Hz | -113.4 dBc/Hz, ss_hot | met |
| pn_fm, FM part alone | at most -110 dBc/Hz | -115.2 dBc/Hz (Vc = 1.2 V) | -114.3 dBc/Hz, ff_cold, Vc = 1.2 V | met |
| stress_rails | at most 1.98 V | 1.808 V (Vc = 1.7 V) | 1.909 V, ff_cold, Vc = 1.7 V | met |
| stress_test_mode, TSPC divider | at most 1.98 V | 1.854 V (Vc = 1.6 V) | 1.957 V, ff_cold, Vc = 1.6 V | met |
| quad_nominal | -0.5 to 0.5 degrees | -0.194 (Vc = 1.6 V) | -0.332, ss_cold, Vc = 1.6 V | met |
| sequence_recovery | -45 to 45 degrees | 0.22 | 2.72, ff_cold | met |
| gate_settled | at most 5 mV | 39.9 mV (Vc = 1.6 V) | 82.2 mV, ss_cold, Vc = 1.6 V | open |

Four of the five planted faults (two circuit slips, one layout slip, one logic slip) were caught in
that run. The fifth, the PBC diode drawn at six units, is no longer caught by the swing row,
since the feedback tails keep their current, and stays in as a listed miss. The drawn core covers
58,683 um2 against its 60,000 um2 budget, and its DRC, LVS and extraction pass. The whole run took
72 minutes 27 seconds, well over the 30-minute aim: the main configuration's spec check took 3,210 s, with the leeson
bench (about 19 minutes for all five corners, two Vc points at once per corner, since five at
once ran out of memory) and the fm bench the longest, and the faults 942 s.

Everything still open is listed in `signoff/pending` with its figure and reason. The longer
sweeps (tuning curve, swing across tuning, supply pushing, start-up envelope, quadrature at the
corners, the split tail's worth and others) are in `doc/characterisation.rst`, the drawn core in
`doc/layout.rst`, and the plots are drawn by `make plots`.

## 3 Commands

The sign-off tool `signoff` must be installed on the machine (it is part of the chip image and
is not in this repository). It judges every row of the specification, and DRC, LVS and
extraction of the drawn core. Its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Set-up, from a clean clone:

```
bash .ci/install        # Debian and Python packages, and a check of the chip tools
make all                # the counter's cosimulation library and the drawn core (Magic)
```

The main job, the whole sign-off at every corner:

```
make signoff            # signoff run signoff/cadiq.toml and signoff/cadiq_core.toml, at once
```

The counter alone through the stock OpenROAD flow, on a clean build/flow, printing its slack and
violations (the flow bench of the sign-off runs the same script):

```
make flow               # flow/run_flow.sh
```

The tests (measurement scripts, extraction joining, counter bench and cosimulation):

```
make test               # python3 -m pytest -q tests
```

`.ci/run` runs all four in that order and then prints `signoff/pending`. While designing, one
bench at one corner runs with `make sim BENCH=osc` (`signoff sim signoff/cadiq.toml osc --corner tt`).
The longer sweeps are `make characterise`, whose results are kept in `doc/results/`, and
`make layout-png` redraws `doc/layout.png` from the GDS in build/. `make plots` draws the
datasheet's curves into `doc/` from those records alone, and redraws the layout picture.

## 4 Files

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, the inductor model and the top level |
| layout/ | the Magic script of the drawn core, its extraction script and finger joining, the picture script |
| benches/ | sign-off decks, their fixture and measurement scripts, characterisation decks |
| rtl/ | the test-mode counter and its cosimulation wrapper |
| tb/ | the counter's self-checking Icarus testbench |
| model/ | the Leeson, swing and quadrature-error model (Python, numpy and scipy) that the leeson bench calls |
| flow/ | the counter's settings and SDC for the stock OpenROAD flow, its final timing and figures |
| tests/ | pytest tests, own inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| doc/ | design review, design notes, drawn-core notes, characterisation and recorded results |
