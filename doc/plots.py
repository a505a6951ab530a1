#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# plots.py  Datasheet curves from the recorded runs
# ------------------------------------------------------------------------------------------

import argparse
import io
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt                # noqa: E402
import numpy as np                             # noqa: E402
from PIL import Image                          # noqa: E402

DOC  = Path(__file__).resolve().parent
ROOT = DOC.parent
sys.path.insert(0, str(DOC))
sys.path.insert(0, str(ROOT / "benches"))

import records                                 # noqa: E402
from monotonic import SLOPE_LIMIT_GHZ_V        # noqa: E402
from records import RecordError                # noqa: E402

LIMITS  = ROOT / "signoff" / "cadiq.limits.toml"

# =========================== sweeps =======================================================
# The conditions that each record's make target runs; a point missing from a record fails
CORNERS      = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
TUNING_VC    = tuple(round(0.1 * step, 1) for step in range(2, 17))
SWING_VC     = (0.2, 0.55, 0.9, 1.25, 1.6)
PUSHING_VC   = tuple(round(0.2 * step, 1) for step in range(1, 9))
STARTUP_VC   = (0.2, 1.6)
QUAD_CORNERS = ("ss_cold", "ff_hot")
QUAD_VC      = (0.2, 1.6)
QUAD_SAMPLES = 30
ENVELOPE_NS  = 0.5

# =========================== style ========================================================
WIDTH_IN, HEIGHT_IN, DPI = 6.4, 4.0, 100
PALETTE = 64      # colours kept in the PNG, which holds it well under 80 kB
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:cyan",
           "ff_hot": "tab:orange"}
LIMIT_STYLE = {"color": "grey", "linestyle": "--", "linewidth": 0.8}

plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7,
                     "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.2,
                     "lines.markersize": 3.5})


class PlotError(Exception):
    pass


# =========================== records ======================================================

def load(results, name, benches):
    record = records.read(Path(results) / f"{name}.txt", benches)
    if record.target != name:
        raise RecordError(f"{record.path}: written by make {record.target}, not make {name}")
    return record


def same(a, b):
    return abs(a - b) < 1e-9


def table(record, bench, figure, corners, vcs, mismatch=False):
    """figure[corner] over vcs, exactly one point each, and no point outside the sweep"""
    found = {}
    for point in record.select(bench, mismatch):
        vc = point.condition("vc")
        if point.corner not in corners or not any(same(vc, wanted) for wanted in vcs) \
                or set(point.conditions) != {"vc"}:
            raise RecordError(f"{point.where}: {bench} at {point.corner} "
                              f"{' '.join(f'{k}={v}' for k, v in point.conditions.items())} "
                              "lies outside the sweep that the plot expects")
        value = point.figure(figure)
        if isinstance(value, records.Spread) != mismatch:
            raise RecordError(f"{point.where}: {figure} is "
                              f"{'one value' if mismatch else 'a spread'}, not what the plot expects")
        key = (point.corner, round(vc, 6))
        if key in found:
            raise RecordError(f"{point.where}: {bench} at {point.corner} vc={vc:g} is recorded twice")
        found[key] = value

    missing = [f"{corner} vc={vc:g}" for corner in corners for vc in vcs
               if (corner, round(vc, 6)) not in found]
    if missing:
        raise RecordError(f"{record.path}: no {bench} point at {', '.join(missing[:6])}"
                          f"{' and more' if len(missing) > 6 else ''}")
    return {corner: np.array([found[(corner, round(vc, 6))] for vc in vcs]) for corner in corners}


def netlist(record):
    """Extracted core or core schematic, from the note that closes each signoff sim run"""
    notes = [note for note in record.notes if note.startswith("Not a sign-off. Schematic of ")]
    if not notes:
        raise RecordError(f"{record.path}: no 'Not a sign-off. Schematic of' line")
    kinds = set()
    for note in notes:
        cells = note.split("Schematic of ", 1)[1].split(";", 1)[0]
        if "cadiq_core" in cells.replace(",", " ").split():
            kinds.add("core schematic")
        elif " more" in cells:
            raise RecordError(f"{record.path}: the cell list '{cells}' may hide cadiq_core")
        else:
            kinds.add("extracted core")
    if len(kinds) > 1:
        raise RecordError(f"{record.path}: runs on the core schematic and on its extraction")
    return kinds.pop()


def limit(row, side):
    with open(LIMITS, "rb") as handle:
        rows = {spec["name"]: spec for spec in tomllib.load(handle).get("spec", [])}
    if row not in rows or side not in rows[row]:
        raise PlotError(f"{LIMITS}: row {row} has no {side}")
    return float(rows[row][side])


# =========================== drawing ======================================================

def figure(rows=1, sharex=True):
    fig, axes = plt.subplots(rows, 1, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, sharex=sharex,
                             squeeze=False)
    return fig, list(axes[:, 0])


def finish(fig, record, out):
    fig.text(0.01, 0.01, f"Drawn by make plots (doc/plots.py) from doc/results/{record.path.name}, "
             f"written by make {record.target}",
             fontsize=6.5, color="dimgrey", va="bottom")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    image = io.BytesIO()
    fig.savefig(image, format="png", dpi=DPI)
    plt.close(fig)
    image.seek(0)
    Image.open(image).convert("RGB").quantize(PALETTE).save(out, optimize=True)


def corner_legend(axis, **options):
    axis.legend(ncol=5, loc=options.pop("loc", "upper left"), frameon=False, **options)


# =========================== plots ========================================================

def step_slopes(vc, frequency):
    """Middle and slope of every step between neighbouring points"""
    vc, frequency = np.asarray(vc), np.asarray(frequency)
    return 0.5 * (vc[1:] + vc[:-1]), np.diff(frequency) / np.diff(vc)


def tuning_curve(results, out):
    record = load(results, "tuning-curve", {"quad"})
    curves = table(record, "quad", "f_ghz", CORNERS, TUNING_VC)

    fig, (top, bottom) = figure(2)
    for corner in CORNERS:
        top.plot(TUNING_VC, curves[corner], "o-", color=COLOURS[corner], label=corner)
        bottom.plot(*step_slopes(TUNING_VC, curves[corner]), "o-", color=COLOURS[corner])
    bottom.axhline(SLOPE_LIMIT_GHZ_V, **LIMIT_STYLE)
    bottom.text(0.2, SLOPE_LIMIT_GHZ_V, "largest 0.1 V step slope allowed", fontsize=6.5,
                color="dimgrey", va="bottom")
    top.set_title(f"Tuning curve at the five corners, {netlist(record)}, no mismatch")
    top.set_ylabel("Frequency (GHz)")
    bottom.set_ylabel("Slope of 0.1 V step (GHz/V)")
    bottom.set_xlabel("Vc (V)")
    bottom.set_ylim(0, 1.15 * SLOPE_LIMIT_GHZ_V)
    corner_legend(top)
    finish(fig, record, out)


def swing_tuning(results, out):
    record = load(results, "swing-tuning", {"osc"})
    swings = table(record, "osc", "swing_vpp", CORNERS, SWING_VC)
    floor = limit("swing", "min")

    fig, (axis,) = figure()
    for corner in CORNERS:
        axis.plot(SWING_VC, swings[corner], "o-", color=COLOURS[corner], label=corner)
    axis.axhline(floor, **LIMIT_STYLE)
    axis.text(0.2, floor, "swing row minimum", fontsize=6.5, color="dimgrey", va="bottom")
    axis.set_title(f"Differential tank swing across tuning, smaller of I and Q, {netlist(record)}")
    axis.set_xlabel("Vc (V)")
    axis.set_ylabel("Swing (Vpp, differential)")
    axis.set_ylim(0, None)
    corner_legend(axis, loc="lower center")
    finish(fig, record, out)


def envelopes(record, corner, vcs):
    """Delays and swing of each Vc's envelope, on an unbroken grid of ENVELOPE_NS"""
    found = {round(vc, 6): {} for vc in vcs}
    for point in record.select("envelope"):
        vc = round(point.condition("vc"), 6)
        if point.corner != corner or vc not in found or set(point.conditions) != {"vc", "t_ns"}:
            raise RecordError(f"{point.where}: envelope point outside {corner} at Vc = "
                              f"{', '.join(f'{v:g}' for v in vcs)} V")
        found[vc][round(point.condition("t_ns"), 6)] = point.figure("swing_i_vpp")

    curves = {}
    for vc, points in found.items():
        if len(points) < 2:
            raise RecordError(f"{record.path}: {len(points)} envelope points at {corner}, Vc = {vc:g} V")
        delays = np.array(sorted(points))
        if not np.allclose(np.diff(delays), ENVELOPE_NS):
            gap = delays[1:][~np.isclose(np.diff(delays), ENVELOPE_NS)][0]
            raise RecordError(f"{record.path}: envelope at {corner}, Vc = {vc:g} V is not on a "
                              f"{ENVELOPE_NS} ns grid near {gap:g} ns")
        curves[vc] = (delays, np.array([points[delay] for delay in delays]))
    return curves


def startup_envelope(results, out):
    record = load(results, "startup-envelope", {"startup", "envelope"})
    t90 = table(record, "startup", "t90_i_ns", ("tt",), STARTUP_VC)["tt"]
    curves = envelopes(record, "tt", STARTUP_VC)
    ceiling = limit("startup", "max")

    fig, (axis,) = figure()
    for (vc, (delays, swing)), settle, colour in zip(curves.items(), t90, ("tab:blue", "tab:red")):
        axis.semilogy(delays, swing, "-", color=colour, label=f"Vc = {vc:g} V")
        axis.axvline(settle, color=colour, linestyle=":", linewidth=0.8)
        axis.text(settle, 1.5 * swing.min(), f" 90 % at {settle:.1f} ns", color=colour, fontsize=6.5)
    axis.axvline(ceiling, **LIMIT_STYLE)
    axis.text(ceiling, 1.5 * min(swing.min() for _, swing in curves.values()), "startup row limit ",
              fontsize=6.5, color="dimgrey", ha="right")
    axis.set_title(f"Start-up of the I tank from the enable edge at tt, {netlist(record)}")
    axis.set_xlabel("Time from the enable edge (ns)")
    axis.set_ylabel("Envelope of TIP - TIN (Vpp)")
    axis.set_xlim(0, None)
    axis.legend(loc="lower right", frameon=False)
    finish(fig, record, out)


def quad_samples(record):
    """Each Monte Carlo group's samples, checked against the record's own summary line"""
    summary = table(record, "quad", "error_deg", QUAD_CORNERS, QUAD_VC, mismatch=True)
    groups = {(corner, round(vc, 6)): {} for corner in QUAD_CORNERS for vc in QUAD_VC}
    for sample in record.samples:
        key = (sample.corner, round(sample.condition("vc"), 6))
        if key not in groups or set(sample.conditions) != {"vc"}:
            raise RecordError(f"{sample.where}: sample outside {', '.join(QUAD_CORNERS)} at "
                              f"Vc = {', '.join(f'{v:g}' for v in QUAD_VC)} V")
        groups[key][sample.index] = sample.figure("error_deg")

    result = {}
    for (corner, vc), found in groups.items():
        if sorted(found) != list(range(1, QUAD_SAMPLES + 1)):
            raise RecordError(f"{record.path}: {corner} at Vc = {vc:g} V lists samples "
                              f"{len(found)} of {QUAD_SAMPLES}, not 1 to {QUAD_SAMPLES}")
        values = np.array([found[index] for index in sorted(found)])
        spread = summary[corner][QUAD_VC.index(vc)]
        if spread.sigma is None:
            raise RecordError(f"{record.path}: the summary at {corner}, Vc = {vc:g} V gives no sigma")
        sigma = values.std(ddof=1)
        if abs(values.min() - spread.low) > 1e-3 or abs(values.max() - spread.high) > 1e-3 \
                or abs(sigma - spread.sigma) > 0.01 * spread.sigma:
            raise RecordError(f"{record.path}: the samples at {corner}, Vc = {vc:g} V "
                              f"({values.min():g} to {values.max():g}, sigma {sigma:.3g}) disagree "
                              f"with its summary ({spread.low:g} to {spread.high:g}, "
                              f"sigma {spread.sigma:g})")
        result[(corner, vc)] = values
    return result


def quad_error(results, out):
    record = load(results, "quad-corners", {"quad"})
    groups = quad_samples(record)
    low, high = limit("quad_error", "min"), limit("quad_error", "max")
    bounds = [low, high]
    for values in groups.values():
        bounds += [values.mean() - 3 * values.std(ddof=1), values.mean() + 3 * values.std(ddof=1)]
    edges = np.arange(np.floor(min(bounds)), np.ceil(max(bounds)) + 0.25, 0.5)

    fig, axes = plt.subplots(1, len(QUAD_VC), figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, sharex=True,
                             sharey=True)
    for axis, vc in zip(axes, QUAD_VC):
        for corner in QUAD_CORNERS:
            values = groups[(corner, vc)]
            mean, sigma = values.mean(), values.std(ddof=1)
            axis.hist(values, bins=edges, histtype="step", color=COLOURS[corner], linewidth=1.2,
                      label=f"{corner}: mean {mean:+.2f}, sigma {sigma:.2f}")
            for bound in (mean - 3 * sigma, mean + 3 * sigma):
                axis.axvline(bound, color=COLOURS[corner], linestyle=":", linewidth=0.9)
        for bound in (low, high):
            axis.axvline(bound, **LIMIT_STYLE)
        axis.set_title(f"Vc = {vc:g} V")
        axis.set_xlabel("Quadrature error (degrees)")
        axis.legend(loc="upper left", frameon=False, fontsize=6.5)
    axes[0].set_ylabel(f"Samples of {QUAD_SAMPLES}")
    axes[0].set_ylim(0, 1.35 * axes[0].get_ylim()[1])
    fig.suptitle(f"Quadrature error over mismatch, {netlist(record)} (dotted: mean and 3 sigma, "
                 "dashed: row limits)", fontsize=9)
    finish(fig, record, out)


def pushing_mhz_v(record):
    """Fast and settled supply pushing at tt, MHz/V, from the push bench"""
    return (table(record, "push", "push_fast_mhz_v", ("tt",), PUSHING_VC)["tt"],
            table(record, "push", "push_static_mhz_v", ("tt",), PUSHING_VC)["tt"])


def pushing(results, out):
    record = load(results, "pushing", {"push"})
    fast, settled = pushing_mhz_v(record)

    fig, (axis,) = figure()
    axis.plot(PUSHING_VC, fast, "o-", color=COLOURS["tt"], label="fast step (as at 1 MHz)")
    axis.plot(PUSHING_VC, settled, "s--", color=COLOURS["tt"], label="settled step (DC)")
    axis.axhline(0, color="0.6", linewidth=0.8)
    axis.set_title(f"Supply pushing across tuning at tt, {netlist(record)}")
    axis.set_xlabel("Vc (V)")
    axis.set_ylabel("Pushing (MHz/V of VDD)")
    axis.legend(loc="lower left", frameon=False)
    finish(fig, record, out)


def phase_noise(results, out):
    """Leeson estimate and FM part at 1 MHz against Vc at tt, from the per-Vc lines (pn) of the
    leeson bench as drawn in split-tail.txt, with the Leeson estimate of the copy whose feedback
    tails are held off (pn_off) beside them"""
    record = load(results, "split-tail", {"pn", "pn_off"})
    curves = {}
    for label in ("pn", "pn_off"):
        curves[label] = sorted((point.condition("vc"), point.figure("pn_dbc_hz"), point.figure("pn_fm_dbc_hz"))
                               for point in record.select(label) if point.corner == "tt")
        if len(curves[label]) < 2:
            raise RecordError(f"{record.path}: {len(curves[label])} {label} points at tt")
    vc, leeson, fm_part = zip(*curves["pn"])
    vc_off, leeson_off, _ = zip(*curves["pn_off"])

    fig, (axis,) = figure()
    axis.plot(vc, leeson, "o-", color="tab:blue", label="Leeson estimate (model)")
    axis.plot(vc_off, leeson_off, "o--", color="tab:blue", alpha=0.6, label="Leeson, feedback tails off")
    axis.plot(vc, fm_part, "s-", color="tab:red", label="FM part")
    axis.axhline(limit("phase_noise", "max"), **LIMIT_STYLE)
    axis.set_title("Phase noise at 1 MHz offset across tuning at tt")
    axis.set_xlabel("Vc (V)")
    axis.set_ylabel("Phase noise (dBc/Hz)")
    axis.legend(loc="upper right", frameon=False)
    finish(fig, record, out)


PLOTS = {
    "tuning-curve":     tuning_curve,
    "swing-tuning":     swing_tuning,
    "startup-envelope": startup_envelope,
    "quad-error":       quad_error,
    "pushing":          pushing,
    "phase-noise":      phase_noise,
}

# Plots whose record does not exist yet: named on request only, and reported by a full run
NOT_RECORDED = {}


# =========================== command line =================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from doc/results.")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"any of {', '.join(PLOTS)} (default: every recorded one)")
    parser.add_argument("--results", default=str(DOC / "results"), help="folder of the records")
    parser.add_argument("--out", default=str(DOC), help="folder for the PNG files")
    options = parser.parse_args(argv)
    unknown = [name for name in options.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}")

    names = options.plots or [name for name in PLOTS if name not in NOT_RECORDED]
    if not options.plots:
        for name, reason in NOT_RECORDED.items():
            print(f"plots.py: {name}.png not drawn: {reason}", file=sys.stderr)

    status = 0
    for name in names:
        out = Path(options.out) / f"{name}.png"
        try:
            PLOTS[name](options.results, out)
        except (RecordError, PlotError) as error:
            print(f"plots.py: {name}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{out}: {out.stat().st_size // 1024} kB")
    return status


if __name__ == "__main__":
    sys.exit(main())
