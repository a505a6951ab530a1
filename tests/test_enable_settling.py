# ---------------------------------------------------------------------------
# test_enable_settling.py  Decks and readers of the enable-settling bench
# ---------------------------------------------------------------------------

import pytest
from conftest import write_raw

import enable_settling                        # noqa: E402
import waveform                                # noqa: E402
from waveform import MeasureError              # noqa: E402

ENVIRONMENT = {"header": "h.spice", "netlist": "n.spice"}


def test_raw_reader_keeps_node_voltages_only(tmp_path):
    path = tmp_path / "edge.raw"
    write_raw(path, ["time", "v(vc)", "i(vsup)", "v(xdut.a_1_2#)", "v(XDUT.XCORE.VB1)"],
              [[0.0, 0.9, 1e-3, 0.1, 0.5], [1e-9, 0.91, 2e-3, 0.2, 0.6]])
    time_s, nodes = waveform.read_raw(path)
    assert list(time_s) == [0.0, 1e-9]
    assert sorted(nodes) == ["vc", "xdut.xcore.vb1"]
    assert list(nodes["xdut.xcore.vb1"]) == [0.5, 0.6]


def test_raw_reader_refuses_a_short_file(tmp_path):
    path = tmp_path / "edge.raw"
    write_raw(path, ["time", "v(vc)"], [[0.0, 0.9], [1e-9, 0.9]])
    path.write_text(path.read_text().replace("No. Points: 2", "No. Points: 3"))
    with pytest.raises(MeasureError):
        waveform.read_raw(path)


def test_relax_deck_starts_every_slow_node_and_ties_the_tanks():
    start = {node: 0.5 for node in enable_settling.IC_NODES + enable_settling.TANK_NODES}
    start["xdut.tip"] = 1.1
    deck = enable_settling.relax_deck(0.9, ENVIRONMENT, "top.spice", start)
    for node in enable_settling.IC_NODES:
        assert f".ic v({node})=0.5" in deck
    assert "Rtie0 xdut.tip tie0 1" in deck and "Vtie0 tie0 0 dc 1.1" in deck
    assert deck.count(".ic ") == len(enable_settling.IC_NODES)
    assert ".param kick=0" in deck
    assert "alter @ven[pwl] = [ 0 $vdd_row 1n $vdd_row ]" in deck
    # The settled reference is read before the transient
    assert deck.index("\nop\n") < deck.index("\ntran ")


def test_edge_deck_starts_disabled_and_writes_every_node():
    deck = enable_settling.edge_deck(0.9, ENVIRONMENT, "top.spice")
    assert "alter ven" not in deck
    assert "tran 4p 60n 52n" in deck and "write edge.raw" in deck
