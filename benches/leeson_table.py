#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# leeson_table.py  Record lines from the leeson bench's per-Vc table
# ---------------------------------------------------------------------------

import argparse
import math
import sys

# Printed name of each figure, and its column in the table's name row
FIGURES = (("pn_dbc_hz", "Leeson"), ("pn_fm_dbc_hz", "FM"), ("pn_total_dbc_hz", "total"),
           ("k_i", "K_I"), ("swing_vpp", "tran"))


def read_table(path):
    """Rows of numbers under the name and unit rows, by column name (the first of a repeated name)"""
    try:
        lines = [line for line in open(path).read().splitlines() if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None
    names_at = next((k for k, line in enumerate(lines) if line.split()[:2] == ["Vc", "f0"]), None)
    if names_at is None:
        raise ValueError(f"{path}: no name row starting 'Vc f0'")
    names = lines[names_at].split()
    rows = []
    for number, line in enumerate(lines[names_at + 2:], start=names_at + 3):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} values where the name row has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: a value is not finite")
        rows.append({name: values[names.index(name)] for name in names})
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def record_lines(path, label, corner):
    return [f"{label} {corner} vc={row['Vc']:g}: "
            + ", ".join(f"{name}={row[column] + 0.0:g}" for name, column in FIGURES)
            for row in read_table(path)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="record lines from a leeson_table.txt")
    parser.add_argument("table")
    parser.add_argument("--label", default="leeson")
    parser.add_argument("--corner", required=True)
    args = parser.parse_args(argv)
    try:
        print("\n".join(record_lines(args.table, args.label, args.corner)))
    except ValueError as error:
        print(f"leeson_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
