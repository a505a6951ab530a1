# ============================================================================
# test_counter.py
# Counter testbench and cosimulation demo
# ============================================================================

import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "cadiq_counter.sv", ROOT / "rtl" / "cadiq_counter_cosim.sv"]
SUBCIRCUIT = ROOT / "benches" / "cadiq_counter_xspice.inc"
LIBRARY = ROOT / "build" / "cosim" / "cadiq_counter_cosim.so"
DECK_COPY = ROOT / "build" / "cosim" / "cadiq_counter_xspice.inc"
DEMO = pathlib.Path("tests") / "cases" / "counter_cosim_demo.sp"


def run(command):
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)


def test_rtl_bench_has_no_failures():
    result = run([str(ROOT / "tb" / "run_rtl.sh")])
    output = result.stdout + result.stderr
    assert result.returncode == 0, output

    assert re.findall(r"^failures = (\d+)$", result.stdout, re.M) == ["0"], output
    summary = re.search(r"^(\d+) passed, (\d+) failed$", result.stdout, re.M)
    assert summary is not None, output
    assert int(summary.group(1)) > 0 and summary.group(2) == "0", output


def test_cosim_demo_counts_one_window():
    # The library is built by make cosim. A missing or stale build fails here.
    assert LIBRARY.is_file(), f"{LIBRARY} missing, run make cosim"
    assert all(LIBRARY.stat().st_mtime >= source.stat().st_mtime for source in SOURCES), \
        f"{LIBRARY} is older than the RTL, run make cosim"
    assert DECK_COPY.is_file(), f"{DECK_COPY} missing, run make cosim"
    expected_copy = SUBCIRCUIT.read_text().replace("$ROOT", str(ROOT))
    assert DECK_COPY.read_text() == expected_copy, f"{DECK_COPY} is stale, run make cosim"

    result = run(["ngspice", "-b", str(DEMO)])
    output = result.stdout + result.stderr
    assert result.returncode == 0, output

    counts = re.findall(r"^count = (\S+)\s*$", result.stdout, re.M)
    passes = re.findall(r"^pass = (\S+)\s*$", result.stdout, re.M)
    assert len(counts) == 1 and len(passes) == 1, output
    count = float(counts[0])
    assert count == round(count), output
    assert 19 <= count <= 20, output

    # The deck sets lim_lo = 19 and lim_hi = 20, which reach the counter
    # through the bridges.
    assert float(passes[0]) == 1.0, output
