# ------------------------------------------------------------------------------------------
# test_electrical.py  Datasheet table from known values
# ------------------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "electrical.py"
CONFIG = ROOT / "signoff" / "cadiq.toml"
HEAD = "row,where,value,unit,netlist\n"


def run(tmp_path, text):
    values = tmp_path / "values.csv"
    values.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), "--run", "run X", "--config", str(CONFIG),
                           str(values)], capture_output=True, text=True)


def cells(output, row):
    lines = output.splitlines()
    start = lines.index(f"     - {row}")
    return [line.strip()[2:] for line in lines[start + 1:start + 7]]


def test_min_typical_and_max_over_corners(tmp_path):
    # Swing (at least 0.6 V): the tt point nearest the limit is 1.1, the least of all 0.7
    text = HEAD + ("swing,tt vc=0.2,1.1,V,schematic\n"
                   "swing,tt vc=1.6,1.9,V,schematic\n"
                   "swing,ff_hot vc=0.2,0.7,V,schematic\n"
                   "swing,ff_cold vc=1.6,2.1,V,schematic\n")
    result = run(tmp_path, text)
    assert result.returncode == 0, result.stderr
    assert cells(result.stdout, "swing") == ["0.7", "1.1", "2.1", "V", "at least 0.6", "ff_cold, ff_hot, tt"]
    assert "values of run X" in result.stdout


def test_typical_picks_the_binding_point_in_either_order(tmp_path):
    # Stress (at most 1.98 V): 1.85 binds whichever line comes first
    lines = ["stress,tt vc=0.2,1.80,V,schematic\n", "stress,tt vc=1.6,1.85,V,schematic\n"]
    for order in (lines, lines[::-1]):
        result = run(tmp_path, HEAD + "".join(order))
        assert result.returncode == 0, result.stderr
        assert cells(result.stdout, "stress")[1] == "1.85"


def test_garbled_value_fails(tmp_path):
    result = run(tmp_path, HEAD + "swing,tt vc=0.2,1.1V,V,schematic\n")
    assert result.returncode == 1
    assert "not a number" in result.stderr


def test_missing_file_and_wrong_columns_fail(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--run", "r", "--config", str(CONFIG),
                             str(tmp_path / "none.csv")], capture_output=True, text=True)
    assert result.returncode == 1 and "cannot read" in result.stderr
    result = run(tmp_path, "name,value\nswing,1.1\n")
    assert result.returncode == 1 and "not a values.csv" in result.stderr


def test_row_without_label_fails(tmp_path):
    result = run(tmp_path, HEAD + "unlisted_row,tt,1.0,V,schematic\n")
    assert result.returncode == 1
    assert "without a datasheet label: unlisted_row" in result.stderr


def test_pending_items_are_listed_and_a_bare_key_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# heading\n\ncadiq:spec:swing   still open: 0.5 V\nfault-x   not built yet\n")
    result = subprocess.run([sys.executable, str(SCRIPT), "--pending", str(pending)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "- ``cadiq:spec:swing``: still open: 0.5 V\n- ``fault-x``: not built yet\n" in result.stdout
    pending.write_text("cadiq:spec:swing\n")
    result = subprocess.run([sys.executable, str(SCRIPT), "--pending", str(pending)],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "a key with no reason" in result.stderr


def test_table_without_its_run_or_values_is_refused(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--config", str(CONFIG)], capture_output=True, text=True)
    assert result.returncode == 2 and "needs --run, --config" in result.stderr
