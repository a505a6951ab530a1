# ------------------------------------------------------------------------------------------
# test_merge.py  Joined fingers and resistor stripes of the extraction
# ------------------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "merge.py"

EXTRACTED = """* drawn cell
.subckt cadiq_core A B VSS
X1 A G S VSS sky130_fd_pr__nfet_01v8 ad=0.3 as=0.4 pd=2 ps=3 w=1 l=0.15
X2 S G A VSS sky130_fd_pr__nfet_01v8 ad=0.4 as=0.3 pd=3 ps=2 w=1 l=0.15
X5 A G S VSS sky130_fd_pr__nfet_01v8 ad=0.3 as=0.4 pd=2 ps=3 w=1 l=0.5
X3 A R1 VSS sky130_fd_pr__res_high_po_0p35 l=10
X4 R1 B VSS sky130_fd_pr__res_high_po_0p35 l=5
C1 R1 VSS 0.5f
C2 A B 2f
.ends
"""


def merged(tmp_path, text=EXTRACTED):
    netlist = tmp_path / "cadiq_core.spice"
    netlist.write_text(text)
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt cadiq_core A B G S VSS\n.ends\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(netlist), str(schematic)],
                            capture_output=True, text=True)
    return result, netlist.read_text().splitlines()


def test_fingers_join_whichever_way_round(tmp_path):
    result, lines = merged(tmp_path)
    assert result.returncode == 0, result.stderr
    devices = [line for line in lines if line.startswith("XM")]
    assert len(devices) == 2
    short = next(line for line in devices if "l=0.15" in line)
    assert "m=2 mult=2" in short
    assert "ad=0.3 as=0.4 pd=2 ps=3 w=1" in short


def test_other_length_stays_apart(tmp_path):
    _, lines = merged(tmp_path)
    assert any("l=0.5 m=1 mult=1" in line for line in lines)


def test_stripes_join_and_their_link_goes(tmp_path):
    result, lines = merged(tmp_path)
    resistors = [line for line in lines if "res_high_po" in line]
    assert resistors == ["X3 A B VSS sky130_fd_pr__res_high_po_0p35 l=15.000"]
    assert not any(line.startswith("C1 ") for line in lines)
    assert "C2 A B 2f" in lines
    assert "0.5 fF of link capacitance dropped" in result.stdout


def test_schematic_ports_replace_magics(tmp_path):
    _, lines = merged(tmp_path)
    assert ".subckt cadiq_core A B G S VSS" in lines


def test_missing_schematic_fails(tmp_path):
    netlist = tmp_path / "cadiq_core.spice"
    netlist.write_text(EXTRACTED)
    result = subprocess.run([sys.executable, str(SCRIPT), str(netlist), str(tmp_path / "none.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
