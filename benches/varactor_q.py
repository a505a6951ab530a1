#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# varactor_q.py  Slice Q and varactor loss from the varactor_q bench
# ---------------------------------------------------------------------------

import argparse
import math
import os
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT    = os.path.dirname(BENCHES)
sys.path.insert(0, ROOT)

from model import tank                      # noqa: E402
from model.leeson import ModelError, kelvin  # noqa: E402

RECORD      = "varactor_q.txt"
MODEL_FILE  = "varactor_model.txt"
TANK_PREFIX = "varactor_tank_"
FIELDS      = ("vc", "slice", "cgate", "cfull", "cmim", "fingers", "width", "length", "leff", "gds",
               "vgs", "vov", "vgs_low", "vov_low", "vgs_high", "vov_high")
MODEL_KEYS  = ("u0", "ute", "tnom")
SLICES      = (1, 2)
# A slice whose channel holds no inversion charge at all has no channel loss; its Q prints as this
Q_SHOWN_MAX = 1e6


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{where}: {text!r} is not finite")
    return value


def read_record(lines):
    """Rows of the bench's record, one dict of numbers per Vc and slice."""
    rows = []
    for number, line in enumerate(lines, 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        pairs = dict(item.split("=", 1) for item in line.split() if "=" in item)
        missing = [name for name in FIELDS if name not in pairs]
        if missing:
            raise ModelError(f"record line {number} lacks {', '.join(missing)}")
        row = {name: _number(pairs[name], f"record line {number}, {name}") for name in FIELDS}
        if row["slice"] not in SLICES:
            raise ModelError(f"record line {number} names slice {row['slice']:g}")
        rows.append(row)
    if not rows:
        raise ModelError("the record holds no point")
    for vc in sorted({row["vc"] for row in rows}):
        found = sorted(row["slice"] for row in rows if row["vc"] == vc)
        if found != list(SLICES):
            raise ModelError(f"Vc = {vc:g} V has slices {found}, one of each expected")
    return rows


def read_model(lines):
    """U0, UTE and TNOM from ngspice's showmod listing of the varactor's model."""
    values = {}
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() in MODEL_KEYS:
            values[words[0].lower()] = _number(words[1], f"model {words[0]}")
    missing = [key for key in MODEL_KEYS if key not in values]
    if missing:
        raise ModelError(f"the model listing lacks {', '.join(missing)}")
    return values


def read_tank(lines):
    """Resonance of the held tank from wrdata's frequency, Re Z and Im Z columns."""
    table = []
    for line in lines:
        words = line.split()
        if not words or not words[0][0] in "0123456789.-+":
            continue
        table.append([_number(word, "tank sweep") for word in words[:3]])
    if not table or any(len(row) != 3 for row in table):
        raise ModelError("the tank sweep needs frequency, Re Z and Im Z columns")
    data = np.array(table)
    f_r, _ = tank.resonance(data[:, 0], data[:, 1] + 1j * data[:, 2])
    return f_r


# ---------------------------------------------------------------------------
# Loss
# ---------------------------------------------------------------------------

def inversion_share(row):
    """s = dV_ov/dV_GS from the points 20 mV of Vc either side, at most 1."""
    step = row["vgs_high"] - row["vgs_low"]
    if step == 0:
        raise ModelError(f"Vc = {row['vc']:g} V, slice {row['slice']:g}: the gate did not move")
    return min((row["vov_high"] - row["vov_low"]) / step, 1.0)


def slice_loss(row, frequency, mobility):
    """Poly, channel and slice Q of one slice, and its parallel resistance at one tank node."""
    resistance = tank.gate_resistance(tank.POLY_SHEET_OHM, row["width"], row["length"],
                                      int(round(row["fingers"])))
    q_poly = tank.capacitor_q(frequency, resistance, row["cgate"])
    share = inversion_share(row)
    q_channel = math.inf
    if share > 0 and row["vov"] > 0:
        layer = tank.channel_q(frequency, mobility, tank.layer_overdrive(row["vov"], share), row["length"])
        q_channel = tank.referred_q(layer, share * row["cfull"], row["cgate"])
        resistance += tank.series_resistance(frequency, row["cgate"], q_channel)
    q_slice = tank.capacitor_q(frequency, resistance, tank.series_capacitance(row["cgate"], row["cmim"]))
    return {"q_poly": q_poly, "q_channel": q_channel, "q_slice": q_slice,
            "r_parallel": tank.parallel_resistance(resistance, q_slice), "share": share}


def evaluate(rows, resonances, mobility):
    """Per Vc: the resonance, each slice's loss and the differential R_p of all slices."""
    points = []
    for vc in sorted({row["vc"] for row in rows}):
        if vc not in resonances:
            raise ModelError(f"no tank sweep at Vc = {vc:g} V")
        frequency = resonances[vc]
        slices = {int(row["slice"]): slice_loss(row, frequency, mobility) for row in rows if row["vc"] == vc}
        r_diff = tank.differential_resistance([slices[k]["r_parallel"] for k in SLICES])
        first = next(row for row in rows if row["vc"] == vc and row["slice"] == 1)
        implied = tank.mobility_from_conductance(first["gds"], first["leff"], first["cfull"], first["vov"])
        points.append({"vc": vc, "f0": frequency, "slices": slices, "r_diff": r_diff,
                       "mobility_gds": implied})
    return points


def _tag(vc):
    return "vc" + f"{vc:g}".replace(".", "p")


def figures(points, mobility):
    lines = [f"mobility_cm2_vs = {mobility * 1e4:.2f}"]
    for point in points:
        tag = _tag(point["vc"])
        lines.append(f"f0_ghz_{tag} = {point['f0'] / 1e9:.4f}")
        for k in SLICES:
            loss = point["slices"][k]
            for name in ("q_poly", "q_channel", "q_slice"):
                lines.append(f"{name}{k}_{tag} = {min(loss[name], Q_SHOWN_MAX):.4g}")
        lines.append(f"rp_var_ohm_{tag} = {point['r_diff']:.1f}")
    strongest = max((point for point in points), key=lambda point: point["slices"][1]["share"])
    lines.append(f"mobility_gds_cm2_vs = {strongest['mobility_gds'] * 1e4:.2f}")
    worst = min(points, key=lambda point: point["r_diff"])
    lines.append(f"rp_var_min_ohm = {worst['r_diff']:.1f}")
    lines.append(f"vc_worst = {worst['vc']:g}")
    lines.append(f"q_poly_min = {min(p['slices'][k]['q_poly'] for p in points for k in SLICES):.1f}")
    return lines


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--temp", type=float, default=None, help="temperature, C (SIGNOFF_TEMP)")
    options = parser.parse_args()
    try:
        temperature = options.temp
        if temperature is None:
            if "SIGNOFF_TEMP" not in os.environ:
                raise ModelError("SIGNOFF_TEMP is not set and --temp was not given")
            temperature = _number(os.environ["SIGNOFF_TEMP"], "SIGNOFF_TEMP")
        with open(os.path.join(options.folder, RECORD)) as handle:
            rows = read_record(handle)
        with open(os.path.join(options.folder, MODEL_FILE)) as handle:
            model = read_model(handle)
        resonances = {}
        for name in os.listdir(options.folder):
            if name.startswith(TANK_PREFIX):
                with open(os.path.join(options.folder, name)) as handle:
                    resonances[_number(name[len(TANK_PREFIX):], name)] = read_tank(handle)
        mobility = tank.mobility_at(model["u0"], model["ute"], kelvin(temperature), model["tnom"])
        print("\n".join(figures(evaluate(rows, resonances, mobility), mobility)))
    except (ModelError, OSError) as error:
        print(f"varactor_q.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
