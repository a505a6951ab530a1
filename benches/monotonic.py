#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# monotonic.py  Tuning-curve check on recorded quad runs without mismatch
# ------------------------------------------------------------------------------------------

import re
import sys

# Largest slope over any 0.1 V step, so that FM from the gate network stays bounded
SLOPE_LIMIT_GHZ_V = 0.6

LINE = re.compile(r"^quad (\S+) vc=([0-9.]+): .*\bf_ghz=([0-9.eE+-]+)")


def curves(text):
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            corner, vc, f_ghz = match[1], float(match[2]), float(match[3])
            found.setdefault(corner, {})[vc] = f_ghz
        elif line.startswith("quad ") and ": " in line:
            raise ValueError(f"unread quad line: {line}")
    if not found:
        raise ValueError("no quad line found")
    return found


def steps(curve):
    points = sorted(curve.items())
    return [(low[0], high[0], high[1] - low[1]) for low, high in zip(points, points[1:])]


def report(found):
    lines, monotonic = [], True
    for corner, curve in sorted(found.items()):
        worst = min(steps(curve), key=lambda step: step[2], default=None)
        if worst is None:
            raise ValueError(f"{corner}: one point is no curve")
        steep = max(steps(curve), key=lambda step: step[2] / (step[1] - step[0]))
        slope = steep[2] / (steep[1] - steep[0])
        rising = worst[2] > 0
        flat = slope <= SLOPE_LIMIT_GHZ_V
        monotonic &= rising and flat
        points = " ".join(f"{f_ghz:.4f}" for _, f_ghz in sorted(curve.items()))
        lines.append(f"{corner}: {'monotonic' if rising else 'NOT monotonic'}, smallest step "
                     f"{1e3 * worst[2]:.1f} MHz from Vc = {worst[0]:g} to {worst[1]:g} V, "
                     f"steepest {slope:.3f} GHz/V from Vc = {steep[0]:g} to {steep[1]:g} V"
                     f"{'' if flat else f' (OVER {SLOPE_LIMIT_GHZ_V} GHz/V)'}; GHz: {points}")
    return lines, monotonic


def main(argv):
    if len(argv) != 2:
        print("usage: monotonic.py RECORD", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines, monotonic = report(curves(handle.read()))
    except (OSError, ValueError) as error:
        print(f"monotonic.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0 if monotonic else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
