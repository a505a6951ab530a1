# Cadiq

Cadiq is a 2.4 GHz LC quadrature VCO hard macro on SKY130, built from 1.8 V devices, for the
radio of a wireless microcontroller. Two complementary cross-coupled cores are locked in
quadrature by NMOS coupling pairs (k = 1.0), and each core runs from a split PMOS tail: a fixed
mirror sets 1.0 mA, and a feedback source driven by the tuning voltage through an on-chip RC
low-pass adds up to 0.4 of it at the top of the band, where the tank's parallel resistance is
lowest. Each tank node carries two varactor slices on two taps that I and Q share, which keeps
the tuning slope under 0.6 GHz/V at every corner. The tail gates and the reference line are
filtered well below 1 MHz, so the bias network adds little FM. CML buffers drive the LO outputs.
In test mode a divider chain makes f/16, and a SystemVerilog counter counts it over a window
supplied by the tester. The core cell is drawn (`layout/cadiq_core.tcl`) and signed off as its
extraction.

## 1 Block diagram

```
 VC ──┬── taps VB1, VB2 ─► varactor slices        RC low-pass ─► transconductor ─► feedback tails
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

Every figure in the first table comes from one run of `.ci/run` on a clean clone of commit
beb2c8b (both configurations, all five corners). The core is simulated as its extraction and
the other blocks as schematics with estimated wire loads, since only the core is drawn yet; the
sign-off therefore words each row as met on the schematic. Its verdicts were SIGNOFF OPEN for
`signoff/cadiq.toml` and for `signoff/cadiq_core.toml`: everything that failed is listed in
`signoff/pending`. The schematic column gives the core's own schematic where a run of it exists,
named in the notes below the table.

| Row | Limit | Extracted core, tt | Extracted core, worst corner | Core schematic |
|---|---|---|---|---|
| tune_bottom | at most 2.36 GHz | 2.225 GHz | 2.304 GHz, ss_hot | 2.374 GHz, ss_hot (a) |
| tune_top | at least 2.52 GHz | 2.688 GHz | 2.568 GHz, ff_hot | not run |
| quad_error, mean and 3 sigma of 30 samples | -5 to 5 degrees | -3.64 to 3.38 | tt only | -4.57 to 4.19, Vc = 0.2 V (b) |
| startup | at most 50 ns | 24.0 ns (Vc = 0.2 V) | 46.0 ns, ff_hot, Vc = 0.2 V | not run |
| swing | at least 0.6 Vpp | 1.03 Vpp (Vc = 0.2 V) | 0.73 Vpp, ff_hot, Vc = 0.2 V | not run |
| stress | at most 1.98 V | 1.808 V | 1.935 V, ff_cold, Vc = 1.6 V | 1.907 V, ff_cold, Vc = 1.6 V (c) |
| supply, test mode | at most 20 mA | 9.98 mA (Vc = 1.6 V) | tt only | not run |
| count, minus f T / 16 | -1 to 1 counts | -0.80 (Vc = 0.2 V) | -0.80, tt | not run |
| function_tt, LO quadrature error | -5 to 5 degrees | -0.196 | tt only | not run |
| function | -5 to 5 degrees | -0.196 | -0.625, ss_cold | not run |
| logic_bench | 0 failed checks | 0 | no corner | RTL in Icarus |
| phase_noise, pn_spread, agreement | | not built | | model |
| setup_slack, hold_slack, routed | at least 0 ns, at least 0 ns, 0 violations | 0.137 ns (slow), 0.115 ns (fast), 0 (e) | no corner | OpenROAD flow |

(a) `signoff sim signoff/cadiq.toml tune --schematic --corner ss_hot` on commit 8d37fd4, the
same tank MIM; the band is centred on the extraction, so the schematic's bottom edge misses at
ss_hot (drawn-core notes, section 4). (b) `signoff sim signoff/cadiq.toml quad --corner tt` on
commit 1dece5d, before the core was drawn, with a 12.2 um tank MIM. (c) The osc bench with
`--schematic` at ff_cold, Vc = 1.6 V, on commit 5a76877. (e) `signoff sim signoff/cadiq.toml flow` on commit 0152e4d,
which took 2 minutes 11 seconds; the flow bench was not yet part of the whole run above. The
slacks are the worst of the slow (ss_100C_1v60) and fast (ff_n40C_1v95) libraries, each timed
alone on the final database with a 5 % derate.

The project adds rows of its own, from the design reviews, judged in the same run.

| Row | Limit | tt | Worst of the corners | Status |
|---|---|---|---|---|
| pn_fm, FM term alone | at most -110 dBc/Hz | -114.9 dBc/Hz (Vc = 1.0 V) | -114.0 dBc/Hz, ss_hot, Vc = 1.0 V | met |
| stress_rails | at most 1.98 V | 1.809 V (Vc = 1.7 V) | 1.933 V, ff_cold, Vc = 1.7 V | met |
| quad_nominal | -0.5 to 0.5 degrees | -0.172 (Vc = 1.6 V) | -0.317, ss_cold, Vc = 1.6 V | met |
| sequence_recovery | -45 to 45 degrees | 0.051 (d) | -0.702, ss_cold (d) | met |
| gate_settled | at most 5 mV | 37.9 mV (Vc = 1.25 V) | 84.0 mV, ss_cold, Vc = 1.25 V | open |

(d) The wrongseq bench alone at every corner (`signoff sim signoff/cadiq.toml wrongseq`) on
commit 463d14e, with its window put back at 42 to 45 ns after release, as the row states; the run
above read 50 to 56 ns after release.

The drawn core covers 92,037 um2 against its 60,000 um2 budget (open), and its DRC, LVS and
extraction pass. The whole run took 35 minutes 18 seconds from `bash .ci/run` to its last line on
this machine's 8 cores, over the 30-minute aim: the main sign-off's spec check took 1,874 s of
it, the largest blocks being the fm bench (40 runs of four transients each), the quadrature Monte
Carlo (62 runs) and the count bench's cosimulated transients. The planted circuit fault took 72 s,
and the drawn core's configuration about 3 minutes.

The longer sweeps (tuning curve in 0.1 V steps, FM tone check, and the first circuit's tank,
seed, reference and coupling sweeps) are in `doc/characterisation.rst`, and the drawn core in
`doc/layout.rst`.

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
make signoff            # signoff run signoff/cadiq.toml, then signoff/cadiq_core.toml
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
| flow/ | the counter's settings and SDC for the stock OpenROAD flow, its final timing and figures |
| tests/ | pytest tests, own inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| doc/ | design review, design notes, drawn-core notes, characterisation and recorded results |
