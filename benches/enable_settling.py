#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# enable_settling.py  Frequency after a real enable edge, until within 100 kHz of settled
# ---------------------------------------------------------------------------
# Three ngspice runs at one corner and Vc, in $SIGNOFF_DIR:
#   slopes  the fm bench's deck as the leeson bench writes it: K1, K2, the tail pushing P and the
#           settled frequency, from the enabled operating point
#   edge    the enable edge at 1 ns from the disabled operating point, no holds, to 60 ns; every
#           node written from 52 ns
#   relax   every node behind a large RC started at its whole-cycle mean over the edge run's last
#           8 ns, each tank node tied through 1 ohm to its own running mean, so that the tanks stop
#           while their common mode stays where the oscillation holds it, EN high, to 200 us
# The bias network relaxes in the third run as it would under a running tank: the gates meet
# the tank through their coupling MIMs, which carry no DC. The frequency offset is then
#   df(t) = K1 dG1(t) + K2 dG2(t) + P dX(t)
# against the enabled operating point, G1 and G2 the mean gates of the two slices and X the
# weighted tail bias, as in the fm bench. The edge run's own frequency at 52 to 60 ns is printed
# beside the model's offset at the start of the relaxation.

import argparse
import os
import sys
import time

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT    = os.path.dirname(BENCHES)
sys.path.insert(0, BENCHES)
sys.path.insert(0, ROOT)

import fm                                      # noqa: E402
import leeson                                  # noqa: E402
import waveform                                # noqa: E402
from post import whole_cycle_mean              # noqa: E402
from waveform import MeasureError              # noqa: E402

VC_DEFAULT   = 0.9          # V, mid-band, where the first issue saw the largest drift
EDGE_STOP_NS = 60.0         # the edge run's end; the bypass lets go near 40 ns at tt
EDGE_FROM_NS = 52.0         # whole-cycle means from here to the end
RELAX_US     = 200.0        # relaxation run, several tap time constants
RELAX_STEP   = "20n"        # its largest step; no RF is left in it
TIE_OHM      = 1.0          # tank node to its running mean
BAND_HZ      = 100e3        # settled within this
REPORT_US    = (0.06, 0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50, 100, 200)
TANK_NODES   = ("xdut.tip", "xdut.tin", "xdut.tqp", "xdut.tqn")
GATES        = {"g1": ("xdut.xcore.xci_vg1p", "xdut.xcore.xci_vg1n", "xdut.xcore.xcq_vg1p", "xdut.xcore.xcq_vg1n"),
                "g2": ("xdut.xcore.xci_vg2p", "xdut.xcore.xci_vg2n", "xdut.xcore.xcq_vg2p", "xdut.xcore.xcq_vg2n")}
SLOW_NODES   = ("vc", "xdut.xcore.vb1", "xdut.xcore.vb2", "xdut.xcore.pbcf", "xdut.xcore.pgf") \
               + GATES["g1"] + GATES["g2"]
# Every node behind a large RC starts where the edge run left it: the loop filter, the taps and
# gates, the feedback source's low-pass, the tail gate lines, the bypass timer and the reference
# filter. The rest follow from the operating point with EN high.
IC_NODES     = SLOW_NODES + ("vcm", "xdut.xcore.vref", "xdut.xcore.vcf", "xdut.xcore.end", "xdut.nbf")


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def circuit(vc, environment, top, title, extra=""):
    return leeson.deck_head(title, vc, environment) + "\n".join([
        ".param vcx={vc} ten=1n test=0",
        f".include {os.path.join(BENCHES, 'fixture.inc')}",
        f".include {top}",
        f".include {os.path.join(BENCHES, 'fm_nodes.inc')}",
        extra,
    ]) + "\n"


def edge_deck(vc, environment, top):
    """The enable edge from the disabled operating point, the bench's 100 mV kick at 1 ns"""
    return circuit(vc, environment, top, f"Cadiq enable settling: enable edge at Vc = {vc} V") + f"""
.control
option method=gear
tran 4p {EDGE_STOP_NS:g}n {EDGE_FROM_NS:g}n
set filetype=ascii
write edge.raw
.endc
.end
"""


def relax_deck(vc, environment, top, start):
    """The bias network from the edge run's end state, the tanks tied to their running means"""
    ties = []
    for k, node in enumerate(TANK_NODES):
        ties += [f"Rtie{k} {node} tie{k} {TIE_OHM:g}", f"Vtie{k} tie{k} 0 dc {start[node]:.9g}"]
    initial = [f".ic v({node})={start[node]:.9g}" for node in IC_NODES]
    extra = "\n".join(["* No kick: the tanks stay tied", ".param kick=0", *ties, *initial])
    saved = " ".join(f"v({node})" for node in SLOW_NODES)
    settled = "\n".join(f'let es_{k} = v({node})\necho "{node} = $&es_{k}" >> relax_op.txt'
                         for k, node in enumerate(SLOW_NODES))
    return circuit(vc, environment, top, f"Cadiq enable settling: bias network at Vc = {vc} V", extra) + f"""
.control
set wr_singlescale
set wr_vecnames
option method=gear
let row = @vsup[dc]
set vdd_row = "$&row"
alter ven dc = $vdd_row
alter @ven[pwl] = [ 0 $vdd_row 1n $vdd_row ]
* The settled state: the enabled operating point, which no initial condition touches
op
{settled}
save {saved}
tran {RELAX_STEP} {RELAX_US:g}u 0 {RELAX_STEP}
wrdata relax.dat {saved}
.endc
.end
"""


# ---------------------------------------------------------------------------
# Reading the runs
# ---------------------------------------------------------------------------

def edge_state(path):
    """Every node's mean over whole I-tank cycles of the edge run's last 8 ns, and its frequency"""
    time_s, nodes = waveform.read_raw(path)
    for node in TANK_NODES + IC_NODES:
        if node not in nodes:
            raise MeasureError(f"{path}: no v({node})")
    i_signal = nodes["xdut.tip"] - nodes["xdut.tin"]
    crossings = waveform.cycles(time_s, i_signal, time_s[0], name="tip - tin")
    begin, end = crossings[0], crossings[-1]
    frequency = (len(crossings) - 1) / (end - begin)
    return {node: whole_cycle_mean(time_s, values, begin, end) for node, values in nodes.items()}, frequency


def read_columns(path, names):
    record = waveform.read_record(path)
    return record.time, {name: record.column(f"v({name})") for name in names}


def gate_means(columns):
    """Mean gate of each slice, of arrays or of single values alike"""
    return {key: sum(columns[node] for node in nodes) / len(nodes) for key, nodes in GATES.items()}


def tail_bias(columns, weights):
    """The tail bias X of the fm bench: its two filtered gate lines, weighted"""
    return weights[0] * columns["xdut.xcore.pbcf"] + weights[1] * columns["xdut.xcore.pgf"]


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Frequency of the Cadiq QVCO after a real enable edge.")
    parser.add_argument("--vc", type=float, default=float(os.environ.get("SIGNOFF_VC", VC_DEFAULT)),
                        help="tuning voltage (default: $SIGNOFF_VC, else 0.9 V)")
    parser.add_argument("--reuse", action="store_true",
                        help="read the slope and edge runs already in $SIGNOFF_DIR")
    options = parser.parse_args(argv)
    started = time.time()
    try:
        environment = leeson.environment_of(options)
        work = environment["dir"]
        top = os.path.join(work, leeson.TOP_FILE)
        with open(os.path.join(ROOT, "spice", "cadiq_qvco.spice")) as handle:
            text = leeson.core_supply_top(handle.read())
        with open(top, "w") as handle:
            handle.write(text)
        vc = options.vc

        if not options.reuse:
            leeson.run_ngspice(work, "slopes", leeson.fm_deck(vc, environment, top))
        weights = fm.read_weights(work)
        slopes = fm.Slopes(*fm.read_runs(work, fm.START_NS * 1e-9), weights)

        if not options.reuse:
            leeson.run_ngspice(work, "edge", edge_deck(vc, environment, top))
        start, f_edge = edge_state(os.path.join(work, "edge.raw"))

        stale = os.path.join(work, "relax_op.txt")
        if os.path.exists(stale):
            os.remove(stale)
        leeson.run_ngspice(work, "relax", relax_deck(vc, environment, top, start))
        settled = fm.read_values(stale)
        time_s, relax = read_columns(os.path.join(work, "relax.dat"), SLOW_NODES)
    except MeasureError as error:
        print(f"enable_settling.py: {error}", file=sys.stderr)
        return 1

    missing = [node for node in SLOW_NODES if node not in settled]
    if missing:
        print(f"enable_settling.py: relax_op.txt has no {missing[0]}", file=sys.stderr)
        return 1
    reference = {node: float(settled[node].real) for node in SLOW_NODES}
    g_now, g_ref = gate_means(relax), gate_means(reference)
    d_g1, d_g2 = g_now["g1"] - g_ref["g1"], g_now["g2"] - g_ref["g2"]
    d_tail = tail_bias(relax, weights) - tail_bias(reference, weights)
    d_f = slopes.k1 * d_g1 + slopes.k2 * d_g2 + slopes.push * d_tail

    # Time after the enable edge: the relaxation starts at the edge run's end
    after_us = (time_s + EDGE_STOP_NS * 1e-9 - 1e-9) * 1e6
    outside = np.nonzero(np.abs(d_f) > BAND_HZ)[0]
    if len(outside) and outside[-1] == len(d_f) - 1:
        print(f"enable_settling.py: still {d_f[-1] * 1e-3:.1f} kHz off at {after_us[-1]:.0f} us",
              file=sys.stderr)
        return 1
    settle_us = after_us[outside[-1] + 1] if len(outside) else after_us[0]

    print(f"# Enable settling at {environment['corner']}, Vc = {vc:g} V ({time.time() - started:.0f} s): "
          f"K1 {slopes.k1 * 1e-9:.4f}, K2 {slopes.k2 * 1e-9:.4f} GHz/V, P {slopes.push * 1e-9:.4f} GHz/V "
          f"of tail bias; settled {slopes.frequency * 1e-9:.6f} GHz (slope runs)")
    print("#   after edge    dG1       dG2       dX        df")
    print("#   us            mV        mV        mV        MHz")
    for at in REPORT_US:
        k = int(np.argmin(np.abs(after_us - at)))
        print(f"#   {after_us[k]:9.3f}  {d_g1[k] * 1e3:8.3f}  {d_g2[k] * 1e3:8.3f}  {d_tail[k] * 1e3:8.3f}  "
              f"{d_f[k] * 1e-6:8.3f}")
    print(f"df_edge_mhz = {(f_edge - slopes.frequency) * 1e-6:.3f}")
    print(f"df_start_mhz = {d_f[0] * 1e-6:.3f}")
    print(f"settle_us = {settle_us:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
