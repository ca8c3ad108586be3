# ------------------------------------------------------------------------------
# test_liberty.py    Liberty tables, netlist pins and capture timing
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from mtb import capture, liberty, netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LIBRARY = CASES / "small_cells.lib"


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def cells():
    return liberty.read_cells(LIBRARY, ["cell_delay", "cell_flop"])


def test_grid_points_and_interpolation(cells):
    rise = liberty.arc(cells["cell_delay"], "X", "A")
    assert liberty.lookup(rise, "cell_rise", 0.1, 0.01) == pytest.approx(0.40)
    assert liberty.lookup(rise, "cell_rise", 0.3, 0.03) == pytest.approx(0.70)
    assert liberty.lookup(rise, "cell_rise", 0.2, 0.02) == pytest.approx(0.55)
    assert liberty.lookup(rise, "cell_rise", 0.1, 0.02) == pytest.approx(0.50)


def test_extrapolation_is_linear(cells):
    rise = liberty.arc(cells["cell_delay"], "X", "A")
    assert liberty.lookup(rise, "cell_rise", 0.1, 0.05) == pytest.approx(0.80)
    assert liberty.lookup(rise, "cell_rise", 0.0, 0.01) == pytest.approx(0.35)


def test_indices_in_both_orders(cells):
    """Slew and load swapped give another answer, so their order matters."""
    rise = liberty.arc(cells["cell_delay"], "X", "A")
    assert liberty.lookup(rise, "rise_transition", 0.1, 0.03) == pytest.approx(0.15)
    assert liberty.lookup(rise, "rise_transition", 0.3, 0.01) == pytest.approx(0.05)


def test_capacitance_and_constraint(cells):
    assert liberty.capacitance(cells["cell_flop"], "CLK") == pytest.approx(0.003)
    setup = liberty.arc(cells["cell_flop"], "D", "CLK", "setup_rising")
    assert liberty.lookup(setup, "rise_constraint", 0.3, 0.1) == pytest.approx(0.20)


def test_missing_parts_fail(cells):
    with pytest.raises(liberty.LibertyError, match="no cell"):
        liberty.read_cells(LIBRARY, ["cell_absent"])
    with pytest.raises(liberty.LibertyError, match="no pin"):
        liberty.pin(cells["cell_delay"], "B")
    with pytest.raises(liberty.LibertyError, match="hold_rising"):
        liberty.arc(cells["cell_flop"], "D", "CLK", "hold_rising")
    with pytest.raises(liberty.LibertyError, match="not found"):
        liberty.read_cells(CASES / "absent.lib", ["cell_delay"])


def test_garbled_library_fails(tmp_path):
    text = LIBRARY.read_text()
    (tmp_path / "cut.lib").write_text(text[:text.index("rise_transition")])
    with pytest.raises(liberty.LibertyError):
        liberty.read_cells(tmp_path / "cut.lib", ["cell_delay"])
    (tmp_path / "bad.lib").write_text(text.replace('"0.40, 0.60"', '"0.40, O.6O"'))
    bad = liberty.read_cells(tmp_path / "bad.lib", ["cell_delay"])
    with pytest.raises(liberty.LibertyError, match="unreadable"):
        liberty.lookup(liberty.arc(bad["cell_delay"], "X", "A"), "cell_rise", 0.1, 0.01)


# ------------------------------------------------------------------------------
# netlist
# ------------------------------------------------------------------------------

def test_pins_on_nets():
    pins = netlist.read_pins(CASES / "small_netlist.v", "small")
    assert pins["a_0"] == [("cell_delay", "A")]
    assert pins["a_1"] == [("cell_flop", "D")]
    assert sorted(pins["clk"]) == [("cell_flop", "CLK"), ("cell_flop", "CLK")]
    assert ("cell_flop", "D") in pins["_0_"] and ("cell_delay", "X") in pins["_0_"]


def test_netlist_problems_fail(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no module"):
        netlist.read_pins(CASES / "small_netlist.v", "other")
    with pytest.raises(netlist.NetlistError, match="not found"):
        netlist.read_pins(tmp_path / "absent.v", "small")
    (tmp_path / "bad.v").write_text("module small(a);\n  cell_delay u (.A({a, b}));\nendmodule\n")
    with pytest.raises(netlist.NetlistError, match="single net"):
        netlist.read_pins(tmp_path / "bad.v", "small")


# ------------------------------------------------------------------------------
# capture timing from the kit's libraries
# ------------------------------------------------------------------------------

def test_corner_libraries():
    assert capture.liberty_path("ss_cold").name == capture.liberty_path("ss_hot").name
    assert "fast_1p32V_m40C" in capture.liberty_path("ff_cold").name
    with pytest.raises(liberty.LibertyError, match="nokit"):
        capture.liberty_path("nokit")


def test_kit_delay_cell_grid_point():
    """cell_rise of the delay cell at 0.0966 ns and 0.001 pF in the typical library"""
    path = capture.liberty_path("tt")
    if not path.is_file():
        pytest.fail(f"{path} is missing: the PDK is needed")
    cell = liberty.read_cells(path, ["sg13g2_dlygate4sd3_1"])["sg13g2_dlygate4sd3_1"]
    assert liberty.lookup(liberty.arc(cell, "X", "A"), "cell_rise", 0.0966, 0.001) == pytest.approx(0.385669)


def test_capture_timing_by_corner():
    cells = ROOT / "build" / "logic" / "mtb_logic_cells.v"
    assert cells.is_file(), "build/logic/mtb_logic_cells.v is missing: run make logic-netlist"
    timing = {corner: capture.capture_timing(capture.liberty_path(corner), cells)
              for corner in ("tt", "ss_hot", "ff_cold")}
    assert timing["ff_cold"].delay_ns < timing["tt"].delay_ns < timing["ss_hot"].delay_ns
    assert 0.35 < timing["tt"].delay_ns < 0.5
    assert 0 < timing["tt"].setup_ns < timing["tt"].delay_ns
    assert timing["tt"].loads_pf["q1_0"] > timing["tt"].loads_pf["q1_1"] > 0
