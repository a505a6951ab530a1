# ------------------------------------------------------------------------------------------
# test_monotonic.py  Tuning-curve check on known records
# ------------------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "monotonic.py"


def run(tmp_path, text):
    record = tmp_path / "record.txt"
    record.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(record)], capture_output=True, text=True)


def test_rising_curve_passes(tmp_path):
    result = run(tmp_path, "quad tt vc=0.2: error_deg=0.1, f_ghz=2.2200\n"
                           "quad tt vc=0.3: error_deg=0.1, f_ghz=2.2210\n"
                           "quad tt vc=0.4: error_deg=0.1, f_ghz=2.2300\n")
    assert result.returncode == 0, result.stderr
    assert "tt: monotonic, smallest step 1.0 MHz from Vc = 0.2 to 0.3 V" in result.stdout


def test_fold_back_fails_whichever_corner_holds_it(tmp_path):
    good = "quad tt vc=0.2: f_ghz=2.22\nquad tt vc=0.3: f_ghz=2.23\n"
    bad = "quad ss_cold vc=1.5: f_ghz=2.60\nquad ss_cold vc=1.6: f_ghz=2.59\n"
    for text in (good + bad, bad + good):
        result = run(tmp_path, text)
        assert result.returncode == 1
        assert "ss_cold: NOT monotonic, smallest step -10.0 MHz from Vc = 1.5 to 1.6 V" in result.stdout
        assert "tt: monotonic" in result.stdout


def test_steepest_step_is_printed_and_bounded(tmp_path):
    result = run(tmp_path, "quad tt vc=0.2: f_ghz=2.20\nquad tt vc=0.3: f_ghz=2.25\n"
                           "quad tt vc=0.4: f_ghz=2.30\n")
    assert result.returncode == 0
    assert "steepest 0.500 GHz/V from Vc = 0.2 to 0.3 V" in result.stdout
    steep = run(tmp_path, "quad ff_cold vc=1.0: f_ghz=2.40\nquad ff_cold vc=1.1: f_ghz=2.47\n")
    assert steep.returncode == 1
    assert "steepest 0.700 GHz/V from Vc = 1 to 1.1 V (OVER 0.6 GHz/V)" in steep.stdout


def test_points_out_of_order_are_sorted_by_vc(tmp_path):
    result = run(tmp_path, "quad tt vc=0.4: f_ghz=2.30\nquad tt vc=0.2: f_ghz=2.20\n")
    assert result.returncode == 0


def test_missing_garbled_and_single_point_fail(tmp_path):
    assert run(tmp_path, "").returncode == 1
    assert run(tmp_path, "quad tt vc=0.2: f_ghz=abc\n").returncode == 1
    assert run(tmp_path, "quad tt vc=0.2: f_ghz=2.2\n").returncode == 1
    missing = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.txt")], capture_output=True, text=True)
    assert missing.returncode == 1
