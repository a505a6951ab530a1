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

RESULTS_TABLE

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

RUN_TIME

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
