# ------------------------------------------------------------------------------
# test_cellmismatch.py    cell path difference and chain LSB
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from mtb.cellpath import PathError, chain_lsb, granted, path_difference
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
