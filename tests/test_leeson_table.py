# ------------------------------------------------------------------------------------------
# test_leeson_table.py  Record lines from a known leeson table
# ------------------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "leeson_table.py"

TABLE = """Leeson estimate with the FM term at tt, per Vc (700 s for the corner)
description line
      Vc        f0       K_I      tran    Leeson        FM     total
       V       GHz               Vpp    dBc/Hz    dBc/Hz    dBc/Hz
    0.20    2.2222     0.000    1.0221   -117.40   -129.82   -117.16
    1.60    2.6803     0.314    1.9066   -120.11   -117.05   -115.31
"""


def run(tmp_path, text):
    table = tmp_path / "leeson_table.txt"
    table.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(table), "--corner", "tt"],
                          capture_output=True, text=True)


def test_known_table_gives_one_line_per_vc(tmp_path):
    result = run(tmp_path, TABLE)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "leeson tt vc=0.2: pn_dbc_hz=-117.4, pn_fm_dbc_hz=-129.82, pn_total_dbc_hz=-117.16, k_i=0, swing_vpp=1.0221",
        "leeson tt vc=1.6: pn_dbc_hz=-120.11, pn_fm_dbc_hz=-117.05, pn_total_dbc_hz=-115.31, k_i=0.314, swing_vpp=1.9066"]


def test_short_or_garbled_rows_fail(tmp_path):
    result = run(tmp_path, TABLE.replace("   -115.31", ""))
    assert result.returncode == 1 and "6 values where the name row has 7" in result.stderr
    result = run(tmp_path, TABLE.replace("-115.31", "-115.3x"))
    assert result.returncode == 1 and "not a number" in result.stderr


def test_missing_table_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.txt"), "--corner", "tt"],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "cannot read" in result.stderr
