#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# push.py  Supply pushing from the push bench
# ---------------------------------------------------------------------------

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import waveform                                # noqa: E402
from waveform import MeasureError              # noqa: E402

OFFSET_HZ     = 1e6        # offset of the phase-noise figure
LIMIT_DBC_HZ  = -104.0     # the specification's phase-noise limit at 1 MHz
SHARE_DB      = 10.0       # the supply's FM term is held this far under the limit
FS_LOW_V      = 0.1        # tail-gate bypass open below this
BEFORE_NS     = (58.0, 66.0)
AFTER_NS      = (68.0, 78.0)
STEP_NS       = 66.0


def read_step(folder):
    path = os.path.join(folder, "push_step.txt")
    try:
        text = open(path).read().split()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    if len(text) != 3 or text[:2] != ["vdd_step_v", "="]:
        raise MeasureError(f"{path}: not a 'vdd_step_v = value' line")
    try:
        step = float(text[2])
    except ValueError:
        raise MeasureError(f"{path}: not a number: '{text[2]}'") from None
    if not 0 < step < 0.2:
        raise MeasureError(f"{path}: supply step of {step} V")
    return step


def window_frequency(record, begin_ns, end_ns):
    """Mean frequency of the I tank over whole cycles in the window, with the bypass open"""
    time = record.time
    inside = (time >= begin_ns * 1e-9) & (time <= end_ns * 1e-9)
    if time[-1] < end_ns * 1e-9 * (1 - 1e-6):
        raise MeasureError(f"{record.path}: the run ends at {time[-1] * 1e9:.2f} ns, before {end_ns} ns")
    fast = record.column("xdut.xcore.fs")[inside]
    if np.max(fast) > FS_LOW_V:
        raise MeasureError(f"{record.path}: the tail-gate bypass is closed in {begin_ns} to {end_ns} ns")
    signal = record.difference("xdut.tip", "xdut.tin")
    return waveform.frequency(time, signal, begin_ns * 1e-9, end_ns * 1e-9, name="tip - tin")


def mean_supply(record, begin_ns, end_ns):
    time, vdd = record.time, record.column("vdd")
    inside = (time >= begin_ns * 1e-9) & (time <= end_ns * 1e-9)
    return float(np.mean(vdd[inside]))


def supply_density_v_rthz(push_hz_v, offset=OFFSET_HZ):
    """Supply noise density that gives L(offset) = limit - share through the pushing:
    L = S_v K^2 / (2 offset^2), narrow-band FM (architecture section 3)."""
    target = 10 ** ((LIMIT_DBC_HZ - SHARE_DB) / 10)
    return math.sqrt(2 * target) * offset / abs(push_hz_v)


def figures(folder):
    step = read_step(folder)
    fast = waveform.read_record(os.path.join(folder, "push_fast.dat"))
    settled = waveform.read_record(os.path.join(folder, "push_static.dat"))

    before = window_frequency(fast, *BEFORE_NS)
    after = window_frequency(fast, *AFTER_NS)
    static = window_frequency(settled, *BEFORE_NS)
    moved = mean_supply(fast, *AFTER_NS) - mean_supply(fast, *BEFORE_NS)
    if abs(moved - step) > 0.2 * step:
        raise MeasureError(f"the supply moved by {moved * 1e3:.2f} mV against a {step * 1e3:.0f} mV step")
    moved_static = mean_supply(settled, *BEFORE_NS) - mean_supply(fast, *BEFORE_NS)
    if abs(moved_static - step) > 0.2 * step:
        raise MeasureError(f"the settled run's supply is {moved_static * 1e3:.2f} mV up, "
                           f"against a {step * 1e3:.0f} mV step")

    push_fast = (after - before) / moved
    push_static = (static - before) / moved_static
    return {
        "f_ghz": before * 1e-9,
        "push_fast_mhz_v": push_fast * 1e-6,
        "push_static_mhz_v": push_static * 1e-6,
        "vdd_noise_nv_rthz": supply_density_v_rthz(push_fast) * 1e9,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the supply pushing of one push bench run.")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("push: no run folder (--dir or SIGNOFF_DIR)", file=sys.stderr)
        return 1
    try:
        values = figures(folder)
    except MeasureError as error:
        print(f"push: {error}", file=sys.stderr)
        return 1
    for name, number in values.items():
        print(f"{name} = {number:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
