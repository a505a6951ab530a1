#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# envelope.py  Start-up envelope of the I tank, decimated
# ---------------------------------------------------------------------------

import argparse
import os
import re
import sys

import numpy as np

# benches/waveform.py, ahead of the standard module of the same name
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import waveform                                # noqa: E402
from waveform import MeasureError              # noqa: E402

RECORD  = "startup.dat"
DECK    = "run.sp"
TANK_I  = ("tip", "tin")

# signoff writes these two lines into every deck it runs
CORNER_LINE = re.compile(r"^\* run at (\S+), ")
VC_LINE     = re.compile(r"^\.param vc=(\S+)\s*$")


def run_conditions(folder):
    """Corner and Vc of one run, from the deck that signoff wrote for it"""
    path = os.path.join(folder, DECK)
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    corner = CORNER_LINE.match(lines[0]) if lines else None
    vcs = [match[1] for match in map(VC_LINE.match, lines) if match]
    if not corner:
        raise MeasureError(f"{path}: first line names no corner")
    if not vcs:
        raise MeasureError(f"{path}: no '.param vc=' line")

    # signoff sets the row's values both ahead of the deck and after it
    try:
        values = {float(text) for text in vcs}
    except ValueError:
        raise MeasureError(f"{path}: Vc '{' '.join(vcs)}' is not a number") from None
    if len(values) != 1:
        raise MeasureError(f"{path}: '.param vc=' lines disagree ({', '.join(vcs)})")
    return corner[1], values.pop()


def decimated(time, signal, enable, step):
    """Per-cycle peak to peak from the enable edge, read on a grid of step from the edge"""
    if step <= 0:
        raise MeasureError(f"step of {step} s")
    if not time[0] <= enable < time[-1]:
        raise MeasureError(f"enable edge at {enable * 1e9:g} ns lies outside the record")
    middles, amplitudes = waveform.envelope(time, signal, enable, name=" - ".join(TANK_I))

    first = int(np.ceil((middles[0] - enable) / step))
    last = int(np.floor((middles[-1] - enable) / step))
    delays = step * np.arange(max(first, 0), last + 1)
    if len(delays) < 2:
        raise MeasureError(f"{len(delays)} grid points between the first and the last cycle")
    swing = 2 * np.interp(enable + delays, middles, amplitudes)
    return delays, swing


def envelope_lines(folder, enable, step):
    corner, vc = run_conditions(folder)
    record = waveform.read_record(os.path.join(folder, RECORD))
    delays, swing = decimated(record.time, record.difference(*TANK_I), enable, step)
    return [f"envelope {corner} vc={vc:g} t_ns={1e9 * delay:.2f}: swing_i_vpp={value:.5g}"
            for delay, value in zip(delays, swing)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the decimated start-up envelope of "
                                                 "startup runs.")
    parser.add_argument("folders", nargs="+", help="run folders of the startup bench")
    parser.add_argument("--enable-ns", type=float, required=True, help="enable edge")
    parser.add_argument("--step-ns", type=float, default=0.5, help="grid step")
    options = parser.parse_args(argv)

    lines = [f"Envelope of {' - '.join(TANK_I)} by benches/envelope.py: per-cycle peak to peak, "
             f"every {options.step_ns:g} ns from the enable edge at {options.enable_ns:g} ns"]
    try:
        for folder in sorted(options.folders):
            lines += envelope_lines(folder, options.enable_ns * 1e-9, options.step_ns * 1e-9)
    except MeasureError as error:
        print(f"envelope.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
