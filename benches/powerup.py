#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# powerup.py  Start-up from an enable edge some microseconds after power-up
# ---------------------------------------------------------------------------
# Two ngspice runs at one corner, Vc and enable time, in $SIGNOFF_DIR:
#   ramp     VDD and IREF rise from 0 in 20 ns with EN low and VC held by the fixture's loop
#            filter, to the enable time; nothing oscillates, so the steps are coarse, and every
#            node is written at the end
#   startup  benches/startup.sp as it is, every node started where the ramp run left it, so
#            the enable edge comes 2 ns later
# t90 is then read from the second run as in the startup bench. With --en-tied, EN rises with
# VDD in the first run and stays high in the second, so only the 1 mV kick comes 2 ns into it.

import argparse
import os
import re
import sys

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT    = os.path.dirname(BENCHES)
sys.path.insert(0, BENCHES)
sys.path.insert(0, ROOT)

import leeson                                  # noqa: E402
import post                                    # noqa: E402
import waveform                                # noqa: E402
from waveform import MeasureError              # noqa: E402

RAMP_NS      = 20.0         # supply and reference rise time
RAMP_STEP    = "20n"        # the ramp run's largest step
KEEP_NS      = 100.0        # the ramp run writes its last 100 ns only
ENABLE_NS    = 2.0          # startup.sp's enable edge, after the start of its run
TOP_LEVEL    = os.path.join(ROOT, "spice", "cadiq_qvco.spice")


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def ramp_deck(vc, enable_us, environment, tied=False):
    """Power-up with EN low, or tied to VDD, every node written over the last 100 ns"""
    enable = f"""
alter ven dc = 0
alter ven pwl = [ 0 0 {RAMP_NS:g}n $vdd_row ]""" if tied else ""
    state = "EN tied to VDD" if tied else "EN low"
    return leeson.deck_head(f"Cadiq powerup: supply ramp, {state} for {enable_us:g} us", vc, environment) \
        + "\n".join([
            ".param vcx={vc} ten=1 test=0",
            f".include {os.path.join(BENCHES, 'fixture.inc')}",
            f".include {TOP_LEVEL}",
        ]) + f"""

.control
option method=gear
let row = @vsup[dc]
set vdd_row = "$&row"
let row = @iref0[dc]
set iref_row = "$&row"

* Supply and reference rise together, as from a regulator and its bandgap. The operating point
* takes the sources' DC values, so those are zeroed too.
alter vsup dc = 0
alter iref0 dc = 0
alter vsup pwl = [ 0 0 {RAMP_NS:g}n $vdd_row ]
alter iref0 pwl = [ 0 0 {RAMP_NS:g}n $iref_row ]{enable}
tran {RAMP_STEP} {enable_us:g}u {enable_us * 1e3 - KEEP_NS:g}n {RAMP_STEP}
set filetype=ascii
write ramp.raw
.endc
.end
"""


def startup_deck(vc, environment, start, tied=False):
    """benches/startup.sp with its includes made absolute and every node started at start"""
    with open(os.path.join(BENCHES, "startup.sp")) as handle:
        body = handle.read().split("\n", 1)[1]
    body = leeson.replace_once(body, r"^\.include\s+fixture\.inc\s*$",
                               f".include {os.path.join(BENCHES, 'fixture.inc')}", "the fixture")
    body = leeson.replace_once(body, r"^\.include\s+\.\./spice/cadiq_qvco\.spice\s*$",
                               f".include {TOP_LEVEL}", "the top level")
    initial = "\n".join(f".ic v({node})={volts:.9g}" for node, volts in sorted(start.items()))
    control = ".control"
    if tied:
        control += """
* EN stays high, as tied to VDD
let row = @vsup[dc]
set vdd_row = "$&row"
alter ven dc = $vdd_row
alter ven pwl = [ 0 $vdd_row 1n $vdd_row ]"""
    body = leeson.replace_once(body, r"^\.control\s*$",
                               lambda match: f"* Every node where the ramp run left it\n{initial}\n\n{control}",
                               "the control block")
    return leeson.deck_head("Cadiq powerup: enable edge after the ramp", vc, environment) + body


# ---------------------------------------------------------------------------
# Reading the ramp
# ---------------------------------------------------------------------------

def final_state(path):
    """Every node voltage at the last point of the ramp run, extraction nets included"""
    time_s, nodes = waveform.read_raw(path, unnamed=True)
    if not nodes:
        raise MeasureError(f"{path}: no node voltages")
    for node in ("vdd", "en", "vc"):
        if node not in nodes:
            raise MeasureError(f"{path}: no v({node})")
    # A device's own inner nodes (name#body and the like) take no initial condition
    return time_s[-1], {node: float(values[-1]) for node, values in nodes.items()
                        if not re.search(r"#\w", node)}


def end_swing(record):
    """Differential swing of the smaller tank over the last tenth of the record, from its
    envelope, so that a tank still growing or never started reads small rather than failing; a
    kick that has died out, with no cycle left there, reads zero"""
    final_start = waveform.fraction_time(record.time, 0.9)
    swings = []
    for pair in (post.TANK_I, post.TANK_Q):
        middles, amplitudes = waveform.envelope(record.time, post.differential(record, pair),
                                                ENABLE_NS * 1e-9, " - ".join(pair))
        swings.append(2 * post.ending_amplitude(middles, amplitudes, final_start))
    return min(swings)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Start-up of the Cadiq QVCO from an enable edge after power-up.")
    parser.add_argument("--vc", type=float, default=os.environ.get("SIGNOFF_VC"),
                        help="tuning voltage (default: $SIGNOFF_VC)")
    parser.add_argument("--enable-us", type=float, default=os.environ.get("SIGNOFF_ENABLE_US"),
                        help="enable time after the start of the ramp (default: $SIGNOFF_ENABLE_US)")
    parser.add_argument("--en-tied", action="store_true",
                        default=os.environ.get("SIGNOFF_EN_TIED", "0") not in ("0", "0.0", ""),
                        help="EN rises with VDD and stays high (default: $SIGNOFF_EN_TIED)")
    options = parser.parse_args(argv)
    if options.vc is None or options.enable_us is None:
        print("powerup.py: set --vc and --enable-us, or SIGNOFF_VC and SIGNOFF_ENABLE_US", file=sys.stderr)
        return 2
    if options.enable_us * 1e3 <= RAMP_NS + KEEP_NS:
        print(f"powerup.py: the enable time must lie after {(RAMP_NS + KEEP_NS) / 1e3:g} us", file=sys.stderr)
        return 2

    try:
        environment = leeson.environment_of(options)
        work = environment["dir"]
        tied = options.en_tied
        leeson.run_ngspice(work, "ramp", ramp_deck(options.vc, options.enable_us, environment, tied))
        end_s, start = final_state(os.path.join(work, "ramp.raw"))
        if abs(end_s - options.enable_us * 1e-6) > 1e-9:
            raise MeasureError(f"ramp.raw ends at {end_s * 1e6:.4f} us, not at {options.enable_us:g} us")
        en_expected = start["vdd"] if tied else 0.0
        if abs(start["en"] - en_expected) > 0.1 or start["vdd"] < 1.6:
            raise MeasureError(f"ramp.raw ends with VDD at {start['vdd']:.3f} V and EN at {start['en']:.3f} V")
        leeson.run_ngspice(work, "edge", startup_deck(options.vc, environment, start, tied))
    except MeasureError as error:
        print(f"powerup.py: {error}", file=sys.stderr)
        return 1

    print(f"# {len(start)} nodes started from the ramp run at {end_s * 1e6:g} us{', EN tied' if tied else ''}: "
          f"VDD {start['vdd']:.4f} V, VC {start['vc']:.4f} V, PBCF {start.get('xdut.xcore.pbcf', float('nan')):.4f} V")
    status = post.main(["startup", "--dir", work, "--enable-ns", f"{ENABLE_NS:g}"])
    if status == 0:
        try:
            swing = end_swing(post.load(work, "startup.dat"))
        except MeasureError as error:
            print(f"powerup.py: {error}", file=sys.stderr)
            return 1
        print(f"swing_end_vpp = {swing:.4f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
