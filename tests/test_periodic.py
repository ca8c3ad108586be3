# ------------------------------------------------------------------------------
# test_periodic.py    raw files, periodic state and rail excursions
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from mtb.periodic import StateError, excursion, final_state, ic_lines, read_cycle, read_raw, write_ic
from mtb.spice import run_deck

# The test harness uses ideal sources and passives, which are no part of the IP.
# A capacitor divider kicks node b, held at 0.6 V, to about 1.69 V.
DECK = """raw file of a kicked node
v1 a 0 pwl(0 0 1n 0 1.1n 1.2)
c1 a b 1p
c2 b 0 0.1p
r1 b h 1meg
vh h 0 0.6
v2 c 0 -0.3
.control
set filetype={kind}
tran 10p 2n
write state.raw
.endc
.end
"""


def raw(tmp_path, kind):
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    run_deck(DECK.format(kind=kind), tmp_path, "deck", init_dir=tmp_path)
    return tmp_path / "state.raw"


@pytest.mark.parametrize("kind", ["ascii", "binary"])
def test_raw_reads_both_kinds(tmp_path, kind):
    names, values = read_raw(raw(tmp_path, kind))
    assert names[0] == "time" and "v(b)" in names
    assert values[-1, 0] == pytest.approx(2e-9)
    state = final_state(names, values)
    assert state["a"] == pytest.approx(1.2)
    assert state["b"] == pytest.approx(0.6 + 1.2 / 1.1, abs=0.01)
    assert state["c"] == pytest.approx(-0.3)
    assert not any("#" in name for name in state)


def test_ascii_and_binary_agree(tmp_path):
    first = final_state(*read_raw(raw(tmp_path / "a", "ascii")))
    second = final_state(*read_raw(raw(tmp_path / "b", "binary")))
    assert first.keys() == second.keys()
    assert all(first[name] == pytest.approx(second[name], rel=1e-5, abs=1e-9) for name in first)


def test_excursion_finds_the_worst_node_either_side(tmp_path):
    names, values = read_raw(raw(tmp_path, "binary"))
    # c sits 0.3 V below ground, b about 0.49 V above 1.2 V once kicked
    assert excursion(names, values, 1.2)[0] == "b"
    assert excursion(names, values, 1.2)[1] == pytest.approx(0.49, abs=0.01)
    assert excursion(names, values, 1.2)[2] > 1e-9
    assert excursion(names, values, 1.5)[:2] == ("c", pytest.approx(0.3))
    assert excursion(names, values, 1.2, start=0.5e-9)[0] == "b"
    assert excursion(names, values, 1.2, start=2e-9)[0] == "b"


def test_excursion_within_rails_is_negative():
    names = ["time", "v(x)", "v(y)"]
    values = np.array([[0.0, 0.2, 1.0], [1e-9, 0.3, 1.1]])
    found = excursion(names, values, 1.2)
    assert found[0] == "y" and found[1] == pytest.approx(-0.1)
    found = excursion(["time", "v(y)", "v(x)"], values, 1.2)
    assert found[0] == "x" and found[1] == pytest.approx(-0.1)


def test_internal_nodes_and_currents_are_left_out():
    names = ["time", "v(a)", "v(n.x1.nm#gp)", "i(v1)", "v1#branch"]
    values = np.array([[0.0, 1.0, 2.0, 3.0, 4.0]])
    assert final_state(names, values) == {"a": 1.0}


def test_ic_lines_keep_and_order(tmp_path):
    lines = ic_lines({"xcore.xe3.m": 0.5, "b": 1.25, "a": -0.1}, keep=lambda name: not name.startswith("xcore.xe3"))
    assert lines == [".ic v(a)=-0.1", ".ic v(b)=1.25"]
    with pytest.raises(StateError):
        ic_lines({"xcore.xe3.m": 0.5}, keep=lambda name: False)
    path = write_ic({"a": 1.0}, tmp_path / "state.inc", "state")
    assert path.read_text() == "* state\n.ic v(a)=1\n"


def test_missing_and_garbled_raw_fail(tmp_path):
    with pytest.raises(StateError):
        read_raw(tmp_path / "none.raw")
    path = raw(tmp_path, "ascii")
    text = path.read_text()
    (tmp_path / "cut.raw").write_text(text[:len(text) // 2])
    with pytest.raises(StateError):
        read_raw(tmp_path / "cut.raw")
    (tmp_path / "nan.raw").write_text(text.replace("1.200000000000000e+00", "nan", 1))
    with pytest.raises(StateError):
        read_raw(tmp_path / "nan.raw")
    binary = raw(tmp_path / "bin", "binary")
    (tmp_path / "short.raw").write_bytes(binary.read_bytes()[:-100])
    with pytest.raises(StateError):
        read_raw(tmp_path / "short.raw")


def test_cycle_must_reach_its_end(tmp_path):
    path = raw(tmp_path, "binary")
    names, values = read_cycle(path, 2e-9)
    assert values[-1, 0] == pytest.approx(2e-9)
    # a run that stopped short of the cycle's end, or one cut from a longer run
    with pytest.raises(StateError, match="not at the cycle's end"):
        read_cycle(path, 2.5e-9)
    with pytest.raises(StateError, match="not at the cycle's end"):
        read_cycle(path, 1.5e-9)
