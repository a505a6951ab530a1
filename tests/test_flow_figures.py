# ------------------------------------------------------------------------------------------
# test_flow_figures.py  Flow figures from known reports
# ------------------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "figures.py"

sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402


def session_log(corner, setup, hold, antenna_nets=0, antenna_pins=0, partial=0):
    """A final_sta.tcl log as openroad writes it, reports cut short."""
    return (f"[INFO ANT-0002] Found {antenna_nets} net violations.\n"
            f"[INFO ANT-0001] Found {antenna_pins} pin violations.\n"
            "Found 8 unannotated drivers.\n"
            f"Found {partial} partially unannotated drivers.\n"
            "max_delay/setup group clk16\n"
            "pass$_DFFE_PN0P_/D (sky130_fd_sc_hd__dfrtp_1)    5.16    5.08    0.09 (MET)\n"
            f"corner = {corner}\n"
            f"setup_slack_ns = {setup}\n"
            f"hold_slack_ns = {hold}\n")


def drc_report(markers):
    block = ("violation type: Metal Spacing\n"
             "\tsrcs: net12 net13\n"
             "\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1\n")
    return block * markers


def route_log(*counts):
    return "".join(f"[INFO DRT-0199]   Number of violations = {count}.\n" for count in counts)


def run(tmp_path, logs, drc=None, route=None):
    """Run the script on files written from the given texts; None leaves a file out."""
    arguments = [sys.executable, str(SCRIPT), "--timing"]
    for corner, text in logs:
        path = tmp_path / f"final_sta_{corner}.log"
        if text is not None:
            path.write_text(text)
        arguments.append(f"{corner}={path}")
    for option, name, text in (("--drc", "5_route_drc.rpt", drc), ("--route-log", "5_2_route.log", route)):
        path = tmp_path / name
        if text is not None:
            path.write_text(text)
        arguments += [option, str(path)]
    return subprocess.run(arguments, capture_output=True, text=True)


def figure_lines(stdout):
    return [line for line in stdout.splitlines() if " = " in line]


# =========================== known answers ================================================
def test_clean_run_gives_its_figures(tmp_path):
    logs = [("slow", session_log("slow", "0.1371", "0.3318")),
            ("fast", session_log("fast", "2.7688", "0.1146"))]
    result = run(tmp_path, logs, drc_report(0), route_log(17, 0))
    assert result.returncode == 0, result.stderr
    assert figure_lines(result.stdout) == ["setup_slack_ns = 0.1371", "hold_slack_ns = 0.1146",
                                           "violations = 0"]
    assert "worst setup slack at slow" in result.stdout
    assert "worst hold slack at fast" in result.stdout


def test_negative_slack_keeps_its_sign(tmp_path):
    logs = [("slow", session_log("slow", "-0.2500", "0.0400")),
            ("fast", session_log("fast", "1.5000", "-0.0120"))]
    result = run(tmp_path, logs, drc_report(0), route_log(0))
    assert result.returncode == 0, result.stderr
    assert figure_lines(result.stdout)[:2] == ["setup_slack_ns = -0.2500", "hold_slack_ns = -0.0120"]


def test_drc_markers_and_antenna_nets_add(tmp_path):
    logs = [("slow", session_log("slow", "0.5", "0.2", antenna_nets=2, antenna_pins=3)),
            ("fast", session_log("fast", "1.5", "0.1", antenna_nets=2, antenna_pins=3))]
    result = run(tmp_path, logs, drc_report(3), route_log(40, 3))
    assert result.returncode == 0, result.stderr
    assert figure_lines(result.stdout)[-1] == "violations = 5"
    assert "detailed route: 3 DRC markers" in result.stdout


# =========================== worst of the corners =========================================
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
@pytest.mark.parametrize("swap", [False, True])
def test_worst_is_picked_in_either_order(tmp_path, order, swap):
    values = {"slow": ("0.300", "0.900"), "fast": ("0.700", "0.200")}
    if swap:
        values = {"slow": ("0.700", "0.200"), "fast": ("0.300", "0.900")}
    logs = [(corner, session_log(corner, *values[corner])) for corner in order]
    result = run(tmp_path, logs, drc_report(0), route_log(0))
    assert result.returncode == 0, result.stderr
    assert figure_lines(result.stdout)[:2] == ["setup_slack_ns = 0.3000", "hold_slack_ns = 0.2000"]
    setup_corner, hold_corner = ("fast", "slow") if swap else ("slow", "fast")
    assert f"worst setup slack at {setup_corner}" in result.stdout
    assert f"worst hold slack at {hold_corner}" in result.stdout


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_antenna_count_is_the_larger_of_the_sessions(tmp_path, order):
    nets = {"slow": 1, "fast": 4}
    logs = [(corner, session_log(corner, "0.5", "0.2", antenna_nets=nets[corner],
                                 antenna_pins=nets[corner])) for corner in order]
    result = run(tmp_path, logs, drc_report(0), route_log(0))
    assert result.returncode == 0, result.stderr
    assert figure_lines(result.stdout)[-1] == "violations = 4"


def test_worst_names_the_corner_in_either_order():
    slack = {"slow": (1.0, 0.6), "fast": (2.0, 0.5)}
    for order in (("slow", "fast"), ("fast", "slow")):
        picked = figures.worst({name: {"setup_slack_ns": slack[name][0], "hold_slack_ns": slack[name][1]}
                                for name in order})
        assert picked == {"setup_slack_ns": (1.0, "slow"), "hold_slack_ns": (0.5, "fast")}


# =========================== missing and garbled input ====================================
def good_logs():
    return [("slow", session_log("slow", "0.1", "0.3")), ("fast", session_log("fast", "2.0", "0.1"))]


@pytest.mark.parametrize("missing", ["slow", "drc", "route"])
def test_missing_file_fails(tmp_path, missing):
    logs = [(corner, None if corner == missing else text) for corner, text in good_logs()]
    drc = None if missing == "drc" else drc_report(0)
    route = None if missing == "route" else route_log(0)
    result = run(tmp_path, logs, drc, route)
    assert result.returncode == 1
    assert result.stdout == ""


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("setup_slack_ns = 0.1\n", ""),
    lambda text: text.replace("hold_slack_ns = 0.3", "hold_slack_ns = nan"),
    lambda text: text.replace("hold_slack_ns = 0.3", "hold_slack_ns = 1e+30"),
    lambda text: text.replace("setup_slack_ns = 0.1", "setup_slack_ns = 0.1\nsetup_slack_ns = 0.2"),
    lambda text: text.replace("corner = slow", "corner = fast"),
    lambda text: text.replace("Found 0 partially", "Found 2 partially"),
    lambda text: text.replace("Found 0 net violations.\n", ""),
    lambda text: "",
], ids=["no setup", "nan", "unconstrained", "twice", "other corner", "partial spef", "no antenna",
        "empty"])
def test_garbled_timing_log_fails(tmp_path, garble):
    logs = good_logs()
    logs[0] = ("slow", garble(logs[0][1]))
    result = run(tmp_path, logs, drc_report(0), route_log(0))
    assert result.returncode == 1, result.stdout
    assert "setup_slack_ns" not in result.stdout


@pytest.mark.parametrize("drc, route", [
    ("Fatal: report cut short\n", route_log(0)),
    (drc_report(2), route_log(5, 3)),
    (drc_report(0), "[INFO DRT-0195] Start detailed routing.\n"),
], ids=["garbled report", "count disagrees", "no count in log"])
def test_garbled_routing_report_fails(tmp_path, drc, route):
    result = run(tmp_path, good_logs(), drc, route)
    assert result.returncode == 1, result.stdout
    assert "violations =" not in result.stdout


def test_repeated_corner_fails(tmp_path):
    logs = [("slow", session_log("slow", "0.1", "0.3"))] * 2
    result = run(tmp_path, logs, drc_report(0), route_log(0))
    assert result.returncode == 1
