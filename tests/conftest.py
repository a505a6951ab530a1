# ---------------------------------------------------------------------------
# conftest.py  Synthetic wrdata records for the measurement tests
# ---------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT    = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES   = ROOT / "tests" / "cases"

sys.path.insert(0, str(BENCHES))
import waveform  # noqa: E402

F0      = 2.4e9
STEP    = 1 / (F0 * 24)


def sampled(duration, step=STEP, jitter=0.0, seed=1):
    """Time points with an optional random spread of the step, as ngspice makes."""
    count = int(round(duration / step))
    steps = np.full(count, step)
    if jitter:
        steps *= 1 + jitter * np.random.default_rng(seed).uniform(-1, 1, count)
    return np.concatenate(([0.0], np.cumsum(steps)))


def tone(time, amplitude, frequency=F0, degrees=0.0, offset=0.0):
    return offset + amplitude * np.sin(2 * np.pi * frequency * time + np.radians(degrees))


def write_wrdata(path, time, columns):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = ["time"] + list(columns)
    table = np.column_stack([time] + [np.broadcast_to(v, time.shape) for v in columns.values()])
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<15} " for name in names) + "\n")
        np.savetxt(handle, table, fmt="% .8e", delimiter="  ")
    return path


def write_raw(path, names, rows):
    """Write an ngspice ASCII rawfile of a transient."""
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    lines.append("Values:")
    for k, row in enumerate(rows):
        lines.append(f" {k}\t{row[0]:.12e}")
        lines += [f"\t{value:.12e}" for value in row[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


def differential(name_plus, name_minus, signal, common=0.9):
    return {name_plus: common + 0.5 * signal, name_minus: common - 0.5 * signal}


def tanks(time, i_signal, q_signal, form="v({})"):
    columns = {}
    columns.update(differential(form.format("tip"), form.format("tin"), i_signal))
    columns.update(differential(form.format("tqp"), form.format("tqn"), q_signal))
    return columns


@pytest.fixture
def stress_case(tmp_path):
    """The two-level stress netlist in a run folder of its own."""
    for name in ("run.sp", "cells.spice"):
        shutil.copy(CASES / "stress" / name, tmp_path / name)
    return tmp_path


def stress_nets(time):
    """Node waveforms of the stress case, worst pair xdut.xhalf.xm2 d-b at 2.1 V."""
    swing = np.sin(2 * np.pi * F0 * time)
    return {
        "vdd": 1.8,
        "v(TIP)": 0.9 + 0.5 * swing,
        "v(TIN)": 0.9 - 0.5 * swing,
        "v(XDUT.XHALF.MID)": 1.2 + 0.9 * swing,
        "xdut.xhalf.tail": 0.1,
        "hot": 3.0,
    }
