# ------------------------------------------------------------------------------------------
# test_push.py  Supply pushing on known tones
# ------------------------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "push.py"
HEADER = "time v(xdut.tip) v(xdut.tin) v(xdut.tqp) v(xdut.tqn) v(xdut.xcore.fs) v(vdd)\n"


def write_run(path, f_before, f_after, vdd_before, vdd_after, stop_ns, fs=0.0):
    time = np.arange(57e-9, stop_ns * 1e-9, 5e-12)
    after = time > 66e-9
    frequency = np.where(after, f_after, f_before)
    phase = 2 * math.pi * np.cumsum(frequency) * 5e-12
    vdd = np.where(after, vdd_after, vdd_before)
    columns = [time, 0.6 + 0.3 * np.sin(phase), 0.6 - 0.3 * np.sin(phase),
               0.6 + 0.3 * np.cos(phase), 0.6 - 0.3 * np.cos(phase), np.full_like(time, fs), vdd]
    with open(path, "w") as handle:
        handle.write(HEADER)
        np.savetxt(handle, np.column_stack(columns), fmt="%.10e")


def run(folder, static_ghz=2.39, after_ghz=2.37, fs=0.0, step="0.05"):
    (folder / "push_step.txt").write_text(f"vdd_step_v = {step}\n")
    write_run(folder / "push_fast.dat", 2.4e9, after_ghz * 1e9, 1.8, 1.85, 78, fs)
    write_run(folder / "push_static.dat", static_ghz * 1e9, static_ghz * 1e9, 1.85, 1.85, 66)
    return subprocess.run([sys.executable, str(SCRIPT), "--dir", str(folder)],
                          capture_output=True, text=True)


def values(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines()}


def test_known_pushing(tmp_path):
    # 2.40 to 2.37 GHz for 50 mV is -600 MHz/V fast, 2.40 to 2.39 GHz is -200 MHz/V settled.
    # -114 dBc/Hz at 1 MHz needs sqrt(2e-11.4) 1e6 / 600e6 = 4.70 nV/rtHz of supply noise.
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = values(result.stdout)
    assert abs(figures["push_fast_mhz_v"] + 600) < 3
    assert abs(figures["push_static_mhz_v"] + 200) < 3
    assert abs(figures["vdd_noise_nv_rthz"] - 4.70) < 0.05
    assert abs(figures["f_ghz"] - 2.4) < 1e-4


def test_sign_follows_the_frequency(tmp_path):
    result = run(tmp_path, static_ghz=2.41, after_ghz=2.43)
    assert result.returncode == 0, result.stderr
    figures = values(result.stdout)
    assert abs(figures["push_fast_mhz_v"] - 600) < 3
    assert abs(figures["push_static_mhz_v"] - 200) < 3


def test_a_step_the_supply_did_not_take_fails(tmp_path):
    result = run(tmp_path, step="0.1")
    assert result.returncode == 1
    assert "supply moved" in result.stderr


def test_closed_bypass_and_missing_files_fail(tmp_path):
    result = run(tmp_path, fs=1.8)
    assert result.returncode == 1 and "bypass is closed" in result.stderr
    (tmp_path / "push_static.dat").unlink()
    result = subprocess.run([sys.executable, str(SCRIPT), "--dir", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "cannot read" in result.stderr


def test_garbled_step_fails(tmp_path):
    result = run(tmp_path, step="50m")
    assert result.returncode == 1 and "not a number" in result.stderr
