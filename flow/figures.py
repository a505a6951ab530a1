#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# figures.py  Slack and violations from the counter's flow reports
# ------------------------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

# A 5 ns clock leaves no slack this large; OpenSTA gives 1e30 when no path is constrained
SLACK_BOUND_NS = 100.0

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
INTEGER = r"(\d+)"


class ReportError(ValueError):
    pass


def single(text, pattern, what, convert=float):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise ReportError(f"{what}: {len(found)} lines found, exactly one expected")
    return convert(found[0])


# =========================== timing =======================================================
def read_timing(text, corner):
    """Setup and hold slack and the antenna counts of one corner's session log."""
    named = single(text, r"^corner = (\S+)\s*$", "corner", str)
    if named != corner:
        raise ReportError(f"log is of corner {named}, {corner} expected")

    partial = single(text, rf"^Found {INTEGER} partially unannotated drivers\.\s*$",
                     "parasitic annotation", int)
    if partial:
        raise ReportError(f"{corner}: {partial} drivers only partly annotated from the SPEF")

    figures = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        value = single(text, rf"^{name} = {NUMBER}\s*$", f"{corner} {name}")
        if not math.isfinite(value) or abs(value) >= SLACK_BOUND_NS:
            raise ReportError(f"{corner} {name} = {value}: no constrained path")
        figures[name] = value

    figures["antenna_nets"] = single(text, rf"Found {INTEGER} net violations\.\s*$",
                                     f"{corner} antenna nets", int)
    figures["antenna_pins"] = single(text, rf"Found {INTEGER} pin violations\.\s*$",
                                     f"{corner} antenna pins", int)
    return figures


def worst(corners):
    """The least setup and the least hold slack over the corners, and where each lies."""
    if not corners:
        raise ReportError("no corner given")
    result = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        corner = min(corners, key=lambda key: corners[key][name])
        result[name] = (corners[corner][name], corner)
    return result


# =========================== routing ======================================================
def read_drc(report, route_log):
    """Markers in the detailed router's last report, which must agree with its log."""
    markers = len(re.findall(r"^\s*violation type:", report, re.M))
    if report.strip() and not markers:
        raise ReportError("DRC report holds text but no violation")

    counts = re.findall(rf"Number of violations = {INTEGER}\.", route_log)
    if not counts:
        raise ReportError("route log holds no violation count")
    if int(counts[-1]) != markers:
        raise ReportError(f"route log ends with {counts[-1]} violations, the report lists {markers}")
    return markers


# =========================== command ======================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", nargs="+", required=True, metavar="CORNER=LOG")
    parser.add_argument("--drc", required=True, type=Path)
    parser.add_argument("--route-log", required=True, type=Path)
    options = parser.parse_args(argv)

    try:
        corners = {}
        for item in options.timing:
            corner, separator, path = item.partition("=")
            if not separator or not corner or corner in corners:
                raise ReportError(f"bad or repeated corner entry {item}")
            corners[corner] = read_timing(Path(path).read_text(), corner)
        drc = read_drc(options.drc.read_text(), options.route_log.read_text())
    except (OSError, ValueError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1

    for corner, figures in corners.items():
        print(f"{corner}: setup {figures['setup_slack_ns']:.4f} ns, hold {figures['hold_slack_ns']:.4f} ns, "
              f"antenna nets {figures['antenna_nets']}, pins {figures['antenna_pins']}")
    print(f"detailed route: {drc} DRC markers")

    worst_of = worst(corners)
    antenna = max(figures["antenna_nets"] for figures in corners.values())
    for name, (value, corner) in worst_of.items():
        print(f"worst {name.split('_')[0]} slack at {corner}")
    for name, (value, corner) in worst_of.items():
        print(f"{name} = {value:.4f}")
    print(f"violations = {drc + antenna}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
