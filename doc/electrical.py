#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# electrical.py  Datasheet table of a recorded sign-off run
# ------------------------------------------------------------------------------------------

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Datasheet wording of each row, in the order of the table
LABELS = {
    "tune_bottom":       "Lowest frequency, lower of the two Vc ends",
    "tune_top":          "Highest frequency, higher of the two Vc ends",
    "tune_top_drawn":    "Highest frequency, drawn core alone",
    "swing":             "Differential tank swing, smaller tank",
    "stress":            "Largest voltage across any 1.8 V device, in steady oscillation",
    "stress_rails":      "Largest device voltage in steady oscillation, Vc at 0 V and 1.7 V",
    "stress_test_mode":  "Largest TSPC device voltage in test mode",
    "startup":           "Start-up, enable edge to 90 % amplitude",
    "startup_powerup":   "Start-up, enable edge 20 or 30 us after power-up",
    "quad_error":        "Quadrature error, mean and 3 sigma of 30 samples",
    "quad_nominal":      "Quadrature error without mismatch",
    "function_tt":       "LO quadrature error, whole macro",
    "function":          "LO quadrature error, whole macro",
    "sequence_recovery": "Quadrature error after a wrong-sequence drive",
    "supply":            "Supply current, test mode",
    "count":             "Counter error against f T / 16",
    "pn_fm":             "Phase noise at 1 MHz, FM part",
    "tuning_port":       "K_VCO(f) against DC, 1 kHz to 1 MHz",
    "tuning_port_lag":   "Phase lag of K_VCO(f), 1 kHz to 1 MHz",
    "phase_noise":       "Phase noise at 1 MHz, Leeson estimate",
    "pn_total":          "Phase noise at 1 MHz, Leeson with the FM part",
    "pn_spread":         "Phase-noise spread across tuning, Leeson",
    "agreement":         "Model swing against the transistors",
    "gate_settled":      "Varactor gate offset from its bias in the window",
    "logic_bench":       "Counter bench, failed checks",
    "setup_slack":       "Counter setup slack, slow and fast corners",
    "hold_slack":        "Counter hold slack, slow and fast corners",
    "routed":            "Counter routing and antenna violations",
}

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


# =========================== reading =======================================================

def read_values(path):
    """Rows of a values.csv that signoff wrote: name -> list of (where, value, unit)"""
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None
    with handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a values.csv (columns row, where, value, unit)")
        rows = {}
        for number, record in enumerate(reader, start=2):
            text = (record["value"] or "").strip()
            if not NUMBER.match(text) or not math.isfinite(float(text)):
                raise ValueError(f"{path}:{number}: value '{text}' is not a number")
            rows.setdefault(record["row"], []).append((record["where"], float(text), record["unit"]))
    if not rows:
        raise ValueError(f"{path}: no values")
    return rows


def read_limits(paths):
    """min and max of every [[spec]] row in the configurations and the files they include"""
    limits, seen, queue = {}, set(), list(paths)
    while queue:
        path = Path(queue.pop(0))
        if path in seen:
            continue
        seen.add(path)
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        include = config.get("include", [])
        queue += [ROOT / name for name in ([include] if isinstance(include, str) else include)]
        for spec in config.get("spec", []):
            limits[spec["name"]] = (spec.get("min"), spec.get("max"), spec.get("stretch", False))
    return limits


# =========================== table =========================================================

def corner_of(where):
    return where.split()[0]


def figure(value):
    return f"{value:.4g}"


def worst_at(values, low, high):
    """The value nearest its limit, so the table's typical figure is the tt point that binds"""
    def margin(value):
        margins = [value - low] if low is not None else []
        margins += [high - value] if high is not None else []
        return min(margins) if margins else 0.0
    return min(values, key=margin)


def table_rows(values, limits):
    lines = []
    unknown = sorted(set(values) - set(LABELS))
    if unknown:
        raise ValueError(f"rows without a datasheet label: {', '.join(unknown)}")
    for name in LABELS:
        if name not in values:
            continue
        points = values[name]
        numbers = [value for _, value, _ in points]
        low, high, stretch = limits.get(name, (None, None, False))
        typical = [value for where, value, _ in points if corner_of(where) == "tt"]
        limit = " to ".join(figure(x) for x in (low, high) if x is not None)
        if low is not None and high is None:
            limit = f"at least {figure(low)}"
        if high is not None and low is None:
            limit = f"at most {figure(high)}"
        corners = sorted({corner_of(where) for where, _, _ in points})
        lines.append([LABELS[name] + (" (stretch)" if stretch else ""), name,
                      figure(min(numbers)),
                      figure(worst_at(typical, low, high)) if typical else "",
                      figure(max(numbers)), points[0][2], limit or "none",
                      ", ".join(corners)])
    return lines


def render(lines, caption):
    heads = ["Parameter", "Row", "Min", "Typ (tt)", "Max", "Unit", "Limit", "Corners"]
    out = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for row in [heads] + lines:
        out.append("   * - " + row[0])
        out += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(out) + "\n"


def read_pending(path):
    """Open items of a pending list: key, then its reason, '#' lines and blanks left out"""
    items = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip() or line.lstrip().startswith("#"):
                continue
            parts = line.split(None, 1)
            if len(parts) != 2:
                raise ValueError(f"{path}:{number}: a key with no reason")
            items.append((parts[0], parts[1].strip()))
    if not items:
        raise ValueError(f"{path}: no open items")
    return items


def render_pending(items):
    return "".join(f"- ``{key}``: {reason}\n" for key, reason in items)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet table from signoff's values.csv")
    parser.add_argument("--run", help="the run that made the values, for the caption")
    parser.add_argument("--config", action="append", help="signoff configuration")
    parser.add_argument("--pending", help="write the open items of this pending list instead")
    parser.add_argument("values", nargs="*", help="values.csv of each configuration's run")
    args = parser.parse_args(argv)
    if args.pending:
        try:
            items = read_pending(args.pending)
        except (ValueError, OSError) as error:
            print(f"electrical: {error}", file=sys.stderr)
            return 1
        print(f".. Generated by doc/electrical.py from {args.pending}; do not edit.\n")
        print(render_pending(items), end="")
        return 0
    if not (args.values and args.run and args.config):
        parser.error("a table needs --run, --config and at least one values.csv")
    try:
        values = {}
        for path in args.values:
            for name, points in read_values(path).items():
                values.setdefault(name, []).extend(points)
        lines = table_rows(values, read_limits(args.config))
    except (ValueError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"electrical: {error}", file=sys.stderr)
        return 1
    print(f".. Generated by doc/electrical.py from the values of {args.run}; do not edit.\n")
    print(render(lines, f"Figures of {args.run}"), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
