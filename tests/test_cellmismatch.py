# ------------------------------------------------------------------------------
# test_cellmismatch.py    cell path, line delays and lock widths
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from benches.cellmismatch import nodesets
from mtb.cellpath import PathError, chain_lsb, granted, line_delay, lock_widths, path_difference
from mtb.wave import WaveformError, read_wave

VDD = 1.2
RAMP = 30e-12

# rising edges (s) of the known case: trace a 40 ps ahead, line 10 ps slower
# than pass, four unit pairs of 40 ps, so 20 ps a LSB and +0.5 LSB
KNOWN = {"a": 1.000e-9, "b": 1.040e-9, "line": 1.500e-9, "pass": 1.530e-9,
         "q1": 1.250e-9, "chain_1": 0.300e-9, "chain_5": 0.460e-9}


def write_edges(path, edges, nodes=("a", "b", "line", "pass", "q1", "q2", "chain_1", "chain_5")):
    """A wrdata file of linear ramps centred on the given times; a node
    without a time stays low."""
    times = np.unique(np.concatenate([[0.0, 2e-9]] + [[t - RAMP / 2, t + RAMP / 2] for t in edges.values()]))
    columns = [np.clip((times - edges[node]) / RAMP + 0.5, 0, 1) * VDD if node in edges
               else np.zeros_like(times) for node in nodes]
    lines = ["time " + " ".join(f"v({node})" for node in nodes)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(times, *columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# known answer
# ------------------------------------------------------------------------------

def test_known_path_and_lsb(tmp_path):
    record = read_wave(write_edges(tmp_path / "wave.txt", KNOWN))
    path = path_difference(record, VDD, "a", "b", "line", "pass")
    lsb = chain_lsb(record, "chain_1", "chain_5", 4, VDD)
    assert path == pytest.approx(10e-12, abs=1e-15)
    assert lsb == pytest.approx(20e-12, abs=1e-15)
    assert path / lsb == pytest.approx(0.5, abs=1e-3)


def test_grant_seen_on_one_side_only(tmp_path):
    record = read_wave(write_edges(tmp_path / "wave.txt", KNOWN))
    assert granted(record, "q1", VDD)
    assert not granted(record, "q2", VDD)


# ------------------------------------------------------------------------------
# signs
# ------------------------------------------------------------------------------

def test_faster_line_gives_negative_path(tmp_path):
    edges = dict(KNOWN, line=1.490e-9, **{"pass": 1.540e-9})
    record = read_wave(write_edges(tmp_path / "wave.txt", edges))
    assert path_difference(record, VDD, "a", "b", "line", "pass") == pytest.approx(-10e-12, abs=1e-15)


def test_exchanged_traces_fail(tmp_path):
    record = read_wave(write_edges(tmp_path / "wave.txt", KNOWN))
    with pytest.raises(PathError, match="must rise before"):
        path_difference(record, VDD, "b", "a", "pass", "line")


def test_reversed_chain_fails(tmp_path):
    record = read_wave(write_edges(tmp_path / "wave.txt", KNOWN))
    with pytest.raises(PathError, match="no LSB"):
        chain_lsb(record, "chain_5", "chain_1", 4, VDD)


# ------------------------------------------------------------------------------
# missing and garbled input
# ------------------------------------------------------------------------------

def test_missing_edge_fails(tmp_path):
    edges = {node: time for node, time in KNOWN.items() if node != "line"}
    record = read_wave(write_edges(tmp_path / "wave.txt", edges))
    with pytest.raises(PathError, match="line has no rising edge"):
        path_difference(record, VDD, "a", "b", "line", "pass")


def test_garbled_file_fails(tmp_path):
    path = write_edges(tmp_path / "wave.txt", KNOWN)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="non-numeric"):
        read_wave(path)


def test_truncated_file_fails(tmp_path):
    path = write_edges(tmp_path / "wave.txt", KNOWN)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [" ".join(lines[-1].split()[:3])]) + "\n")
    with pytest.raises(WaveformError, match="truncated"):
        read_wave(path)


# ------------------------------------------------------------------------------
# line delays
# ------------------------------------------------------------------------------

# line 4 starts 5 ps after its bypass and ends 171 ps after it: 166 ps over it
LINE_EDGES = {"line_in4": 0.105e-9, "line_end4": 0.441e-9, "bypass_in4": 0.100e-9, "bypass_end4": 0.270e-9}
LINE_NODES = tuple(LINE_EDGES)


def test_known_line_delay(tmp_path):
    record = read_wave(write_edges(tmp_path / "wave.txt", LINE_EDGES, LINE_NODES))
    delay = line_delay(record, VDD, "line_in4", "line_end4", "bypass_in4", "bypass_end4")
    assert delay == pytest.approx(166e-12, abs=1e-15)


def test_line_and_bypass_exchanged_give_the_opposite_sign(tmp_path):
    record = read_wave(write_edges(tmp_path / "wave.txt", LINE_EDGES, LINE_NODES))
    delay = line_delay(record, VDD, "bypass_in4", "bypass_end4", "line_in4", "line_end4")
    assert delay == pytest.approx(-166e-12, abs=1e-15)


def test_line_end_without_edge_fails(tmp_path):
    edges = {node: time for node, time in LINE_EDGES.items() if node != "line_end4"}
    record = read_wave(write_edges(tmp_path / "wave.txt", edges, LINE_NODES))
    with pytest.raises(PathError, match="line_end4 has no rising edge"):
        line_delay(record, VDD, "line_in4", "line_end4", "bypass_in4", "bypass_end4")


# ------------------------------------------------------------------------------
# lock widths
# ------------------------------------------------------------------------------

LSB = 20e-12
EXACT = {5: 16 * LSB, 4: 8 * LSB, 3: 4 * LSB, 2: 2 * LSB, 1: 1 * LSB}


def test_exact_lines_give_one_lsb():
    assert lock_widths(EXACT, 0.0) == pytest.approx({0: 1.0, -1: 1.0}, abs=1e-9)


def test_a_long_lower_line_narrows_both_codes():
    # code 0 carries D5 - D4 - D3 - D2 - D1, so 0.2 LSB more in D4 takes 0.2 off
    lines = {**EXACT, 4: 8.2 * LSB}
    assert lock_widths(lines, 0.0) == pytest.approx({0: 0.8, -1: 0.8}, abs=1e-9)


def test_a_long_16_lsb_line_widens_both_codes_in_its_own_lsb():
    # D5 also sets the LSB of the +-16 slope: (16.2 - 15) / (16.2 / 16)
    lines = {**EXACT, 5: 16.2 * LSB}
    assert lock_widths(lines, 0.0) == pytest.approx({0: 1.2 / 1.0125, -1: 1.2 / 1.0125}, abs=1e-9)


def test_path_difference_scaled_for_five_independent_cells():
    # 0.1 LSB in one cell stands for five cells of weight one: sqrt(5) * 0.1,
    # neither the one cell's 0.1 nor the 0.3 and 0.1 that the same
    # difference in every cell would give codes 0 and -1
    widths = lock_widths(EXACT, 0.1 * LSB)
    assert widths == pytest.approx({0: 1 + 0.1 * np.sqrt(5), -1: 1 + 0.1 * np.sqrt(5)}, abs=1e-9)
    assert lock_widths(EXACT, -0.1 * LSB)[0] == pytest.approx(1 - 0.1 * np.sqrt(5), abs=1e-9)


def test_widths_from_a_synthetic_waveform(tmp_path):
    # lines of 16.3, 8.1, 4.0, 2.05 and 0.9 LSB and a path difference of
    # +2 ps: code 0 is 16.3 - 15.05 = 1.25 LSB0 wide, in an LSB of
    # 16.3 / 16 LSB0, with sqrt(5) times 2 ps added
    weights = {5: 16.3, 4: 8.1, 3: 4.0, 2: 2.05, 1: 0.9}
    edges, nodes = dict(KNOWN, line=1.502e-9), list(KNOWN) + ["q2"]
    for cell, weight in weights.items():
        edges.update({f"line_in{cell}": 0.1e-9, f"bypass_in{cell}": 0.1e-9,
                      f"bypass_end{cell}": 0.15e-9, f"line_end{cell}": 0.15e-9 + weight * LSB})
        nodes += [f"line_in{cell}", f"line_end{cell}", f"bypass_in{cell}", f"bypass_end{cell}"]
    record = read_wave(write_edges(tmp_path / "wave.txt", edges, nodes))
    lines = {cell: line_delay(record, VDD, f"line_in{cell}", f"line_end{cell}", f"bypass_in{cell}", f"bypass_end{cell}")
             for cell in weights}
    path = path_difference(record, VDD, "a", "b", "line", "pass")
    assert path == pytest.approx(12e-12, abs=1e-15)
    lsb = 16.3 / 16 * LSB
    expected = 1.25 * LSB / lsb + np.sqrt(5) * path / lsb
    assert lock_widths(lines, path) == pytest.approx({0: expected, -1: expected}, abs=1e-6)


def test_missing_line_fails():
    lines = {cell: delay for cell, delay in EXACT.items() if cell != 3}
    with pytest.raises(PathError, match=r"no delay for the lines of cells \[3\]"):
        lock_widths(lines, 0.0)


def test_unreadable_delays_fail():
    with pytest.raises(PathError, match="must be finite"):
        lock_widths({**EXACT, 2: float("nan")}, 0.0)
    with pytest.raises(PathError, match="must be finite"):
        lock_widths(EXACT, float("inf"))


def test_reversed_16_lsb_line_fails():
    with pytest.raises(PathError, match="give no widths"):
        lock_widths({**EXACT, 5: -16 * LSB}, 0.0)


# ------------------------------------------------------------------------------
# node sets of the line run
# ------------------------------------------------------------------------------

def test_node_sets_follow_the_reference_instances():
    state = {"ca": 0.0, "xin_a.mid": 1.2, "xcell.xm.sa1": 0.72, "xline.mid": 1.19}
    body = ["xline5_0  line_in5  line5_1  vdd 0  mtb_pair",
            "xm_next5  bypass_end5  line_end5  g1_next5  g2_next5  vdd 0  mtb_mutex",
            "xmux5  line_drive5 bypass_drive5 vdd line_in5 bypass_in5  vdd 0  mtb_mux",
            "cw_line_in5  line_in5  0  4f"]
    assert nodesets(body, state) == [".nodeset v(ca)=0",
                                     ".nodeset v(xcell.xm.sa1)=0.72",
                                     ".nodeset v(xin_a.mid)=1.2",
                                     ".nodeset v(xline.mid)=1.19",
                                     ".nodeset v(xline5_0.mid)=1.19",
                                     ".nodeset v(xm_next5.sa1)=0.72"]
