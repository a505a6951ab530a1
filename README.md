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

Every figure in the first two tables comes from one rehearsal of `.ci/run` on a clean clone of
commit c270582 (both configurations, all five corners, on this machine's 8 cores), which ended
SIGNOFF OPEN with only listed items open. The core is simulated as its extraction and the other
blocks as schematics with estimated wire loads, since only the core is drawn yet; the sign-off
therefore words each row as met on the schematic. The phase-noise rows come from the model (the
leeson bench), the slack rows from the stock OpenROAD flow. The datasheet (`doc/datasheet.rst`)
gives the least, typical and largest figure of every row of the same run.

| Row | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| tune_bottom | at most 2.36 GHz | 2.214 GHz | 2.291 GHz, ss_hot | extracted core |
| tune_top | at least 2.52 GHz | 2.687 GHz | 2.548 GHz, ff_hot | extracted core |
| quad_error, mean and 3 sigma of 30 samples | -5 to 5 degrees | -3.24 to 2.70 (Vc = 0.2 V) | tt only | extracted core |
| startup | at most 50 ns | 15.3 ns (Vc = 0.2 V) | 25.4 ns, ff_hot, Vc = 0.2 V | extracted core |
| swing | at least 0.6 Vpp | 1.41 Vpp (Vc = 0.2 V) | 1.09 Vpp, ff_hot, Vc = 0.9 V | extracted core |
| stress, largest voltage across any 1.8 V device, in steady oscillation | at most 1.98 V | 1.806 V | 1.916 V, ff_cold, Vc = 1.6 V | extracted core |
| supply, test mode | at most 20 mA | 9.67 mA (Vc = 0.2 V) | tt only | extracted core |
| count, minus f T / 16 | -1 to 1 counts | -0.45 (Vc = 1.6 V) | 0.60, ss_cold, Vc = 1.6 V | cosimulation |
| function_tt, LO quadrature error | -5 to 5 degrees | -0.059 | tt only | extracted core |
| function | -5 to 5 degrees | -0.059 | -0.153, ss_cold | extracted core |
| phase_noise, Leeson estimate at 1 MHz | at most -104 dBc/Hz | -119.5 | -117.3, ff_hot | model |
| pn_spread (stretch) | at most 1 dB | 0.30 | 0.84, ss_cold | model |
| agreement, model swing against transient | at most 10 % | 7.5 | 9.65, ff_hot | model |
| logic_bench | 0 failed checks | 0 | no corner | RTL in Icarus |
| setup_slack | at least 0 ns | 0.137 ns (slow library) | no corner | OpenROAD flow |
| hold_slack | at least 0 ns | 0.115 ns (fast library) | no corner | OpenROAD flow |
| routed | 0 violations | 0 | no corner | OpenROAD flow |

The project adds rows of its own, from the design reviews, judged in the same run.

| Row | Limit | tt | Worst of the corners | Status |
|---|---|---|---|---|
| pn_total, Leeson with the FM part | at most -104 dBc/Hz | -116.8 dBc/Hz | -115.8 dBc/Hz, ff_hot | met |
| pn_fm, FM part alone | at most -110 dBc/Hz | -119.9 dBc/Hz (Vc = 1.2 V) | -119.0 dBc/Hz, ss_cold, Vc = 1.2 V | met |
| stress_rails, largest device voltage in steady oscillation, Vc at 0 V and 1.7 V | at most 1.98 V | 1.807 V (Vc = 1.7 V) | 1.913 V, ff_cold, Vc = 1.7 V | met |
| stress_test_mode, TSPC divider | at most 1.98 V | 1.853 V (Vc = 1.6 V) | 1.952 V, ff_hot, Vc = 1.6 V | met |
| quad_nominal | -0.5 to 0.5 degrees | -0.183 (Vc = 1.6 V) | -0.304, ss_cold, Vc = 1.6 V | met |
| sequence_recovery | -45 to 45 degrees | 0.10 | -4.61, ss_cold | met |
| gate_settled | at most 5 mV | 1.85 mV (Vc = 0.2 V) | 4.25 mV, ss_cold, Vc = 0.2 V | met |
| startup_powerup, enable edge 20 or 30 us after a supply ramp with EN low | at most 50 ns | 15.1 ns (30 us, Vc = 0.2 V) | 25.9 ns, ff_hot, 20 us, Vc = 0.2 V | met |
| tuning_port, K_VCO(f) flat to 1 MHz | -1 to 1 dB | 0.88 dB (Vc = 1.6 V) | -2.17 dB, ss_cold, Vc = 1.6 V | open |
| tuning_port_lag | at most 10 degrees | 3.0 degrees (Vc = 0.2 V) | 7.1 degrees, ss_cold, Vc = 1.6 V | met |

Four of the five planted faults (two circuit slips, one layout slip, one logic slip) were caught
in that run. The fifth, the PBC diode drawn at six units, is missed on every row, since the
feedback tails keep their current; it is aimed at the supply row and listed in
`signoff/pending`. The drawn core covers 77,523 um2 against its 60,000 um2 budget, and its DRC,
LVS and extraction pass. The whole `.ci/run` took 72 minutes: the main configuration's spec
check 3,873 s and its faults 332 s.

Everything still open is listed in `signoff/pending` with its figure and reason. The longer
sweeps (tuning curve, swing across tuning, supply pushing, start-up envelope, quadrature at the
corners, the split tail's worth, enable settling, start-up after power-up and others) are in `doc/characterisation.rst`, the drawn core in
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
