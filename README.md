# Cadiq

Cadiq is a 2.4 GHz LC quadrature VCO hard macro on SKY130, built from 1.8 V devices, for the
radio of a wireless microcontroller. Two complementary cross-coupled cores are locked in
quadrature by NMOS coupling pairs, and each core runs from a split PMOS tail: a fixed mirror sets
1.0 mA, and a feedback source driven by the tuning voltage through an on-chip RC low-pass adds up
to 0.4 of it at the top of the band, where the tank's parallel resistance is lowest. CML buffers
drive the LO outputs. In test mode a divider chain makes f/16, and a SystemVerilog counter counts
it over a window supplied by the tester.

## 1 Block diagram

```
 VC ──┬── divider 0.84 Vc ─► varactor gates      RC low-pass ─► transconductor ─► feedback tails
      │
 IREF ─► cadiq_bias ── PBC, NBF, ENB ───────► cadiq_core: I core ◄─ k = 0.75 ─► Q core
 EN ───►    │   │                               TIP TIN            TQP TQN ◄── cadiq_ind, two
 TEST_EN ─► │   └─ NBB ─► cadiq_buf ◄─ TIP TIN     cadiq_buf ◄─ TQP TQN
            │               └─► LOIP LOIN            └─► LOQP LOQN
            └─ NBD ─► cadiq_div2 (live, on I)     cadiq_div2 (dummy, on Q)
                           └─► cadiq_c2c ─► cadiq_tspc8 ─► CLK16 ─► cadiq_counter
```

## 2 Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 31fb31f
(`signoff run signoff/cadiq.toml`, all five corners; a run of commit dbf46ac, with the same circuits, gave the same figures), on the schematic with estimated wire loads.
No block is drawn yet, so no figure is extracted. The specification's rows marked extracted are
therefore met on the schematic only. The verdict of that run was SIGNOFF OPEN: every row that it
could not meet is in `signoff/pending`.

| Row | Limit | tt | Worst of the corners | Source |
|---|---|---|---|---|
| tune_bottom | at most 2.36 GHz | 2.221 GHz | 2.304 GHz, ss_hot | schematic |
| tune_top | at least 2.52 GHz | 2.801 GHz | 2.586 GHz, ff_hot | schematic |
| quad_error, mean and 3 sigma of 30 samples | -5 to 5 degrees | -4.23 to 4.60 (Vc = 0.2 V), -3.06 to 3.02 (Vc = 1.6 V) | tt only | schematic |
| startup | at most 50 ns | 21.2 ns | 32.9 ns, ff_hot, Vc = 0.2 V | schematic |
| swing | at least 0.6 Vpp | 1.08 Vpp | 0.81 Vpp, ff_hot, Vc = 0.2 V | schematic |
| stress | at most 1.98 V | 1.803 V | 1.905 V, ff_hot, Vc = 1.6 V | schematic |
| supply, test mode | at most 20 mA | 10.00 mA (Vc = 1.6 V) | tt only | schematic |
| count, minus f T / 16 | -1 to 1 counts | -0.41 (Vc = 1.6 V) | -0.44, ss_hot, Vc = 0.2 V | schematic, counter cosimulated |
| function_tt, LO quadrature error | -5 to 5 degrees | 0.001 | tt only | schematic |
| function | -5 to 5 degrees | 0.001 | 0.022, ff_cold | schematic |
| logic_bench | 0 failed checks | 0 | no corner | RTL in Icarus |
| phase_noise, pn_spread, agreement | | not built | | model |
| setup_slack, hold_slack, routed | | not built | | OpenROAD flow |

The project adds two rows of its own, from the design review.

| Row | Limit | tt | Worst of the corners | Status |
|---|---|---|---|---|
| gate_settled | at most 5 mV | 13.3 mV | 21.3 mV, ss_cold, Vc = 0.9 V | open |
| sequence_recovery | -45 to 45 degrees | 0.64 | 0.64, tt | met |

The longer sweeps (tank resistance, tuning curve in 0.1 V steps, start-up seed, reference step,
coupling ratio and wrong-sequence recovery) are in `doc/characterisation.rst`.

## 3 Commands

The sign-off tool `signoff` must be installed on the machine (it is part of the chip image and
is not in this repository). It judges every row of the specification. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`.

Set-up, from a clean clone:

```
bash .ci/install        # Debian and Python packages, and a check of the chip tools
make all                # the counter's cosimulation library (Verilator through ngspice vlnggen)
```

The main job, the whole sign-off at every corner:

```
make signoff            # signoff run signoff/cadiq.toml
```

The tests (measurement scripts, counter bench and cosimulation):

```
make test               # python3 -m pytest -q tests
```

`.ci/run` runs all four in that order and then prints `signoff/pending`. While designing, one
bench at one corner runs with `make sim BENCH=osc` (`signoff sim signoff/cadiq.toml osc --corner tt`).
The longer sweeps are `make characterise`, whose results are kept in `doc/results/`.

The run behind the results above took 665 s (11 minutes) from `bash .ci/run` to its last
line on this machine's 8 cores, against the 30-minute aim. The sign-off's spec check took 629 s
of it. Within that, the longest single runs are the count bench's 200 ns transients of the whole
macro with the cosimulated counter (about 2.5 minutes each, two at each corner), and the largest
block of work is the quadrature Monte Carlo (60 runs of about 25 s of one core each). The planted fault took 23 s,
and the set-up and the tests about 13 s.

## 4 Files

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, the inductor model and the top level |
| benches/ | sign-off decks, their fixture and measurement scripts, characterisation decks |
| rtl/ | the test-mode counter and its cosimulation wrapper |
| tb/ | the counter's self-checking Icarus testbench |
| tests/ | pytest tests, own inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes and recorded results |
