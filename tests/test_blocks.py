# ------------------------------------------------------------------------------
# test_blocks.py    measures of the model's block runs
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from benches import blocks
from mtb import model
from mtb.wave import WaveformError, read_wave

VDD = 1.2
RAMP = 30e-12


def write_edges(path, edges, nodes):
    """A wrdata file of linear ramps centred on the given times; a node
    without a time stays low."""
    times = np.unique(np.concatenate([[0.0, 12e-9]] + [[t - RAMP / 2, t + RAMP / 2] for t in edges.values()]))
    columns = [np.clip((times - edges[node]) / RAMP + 0.5, 0, 1) * VDD if node in edges
               else np.zeros_like(times) for node in nodes]
    lines = ["time " + " ".join(f"v({node})" for node in nodes)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(times, *columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


# line i of the known array: 2^(i-1) LSB of 20 ps over the bypass, plus i ps
ARRAY_EXCESS = {cell: (model.WEIGHT[cell] * 20 + cell) * 1e-12 for cell in model.LINE_CELLS}


def array_edges(swap=False):
    edges = {"s": 0.30e-9, "r": 0.30e-9, "ca5": 0.40e-9, "cb5": 0.4007e-9}
    for cell in model.LINE_CELLS:
        start = blocks.driver_start(cell)
        line, bypass = start + 0.8e-9 + ARRAY_EXCESS[cell], start + 0.8e-9
        if swap:
            line, bypass = bypass, line
        edges[f"line{cell}"] = start + 0.7e-9
        edges[blocks.PASS_PORT[cell]] = start + 0.7e-9
        edges[f"cb{cell - 1}"] = line
        edges[f"ca{cell - 1}"] = bypass
    return edges


def test_array_known_answer(tmp_path):
    record = read_wave(write_edges(tmp_path / "wave.txt", array_edges(), blocks.array_saves()))
    lines, inputs, delay = blocks.measure_array(record, VDD)
    for cell in model.LINE_CELLS:
        assert lines[cell] == pytest.approx(ARRAY_EXCESS[cell], abs=1e-15)
    assert inputs == pytest.approx(0.7e-12, abs=1e-15)
    # inputs 0.1 and 0.1007 ns, then 0.1 ns on each bypass and 0.1 ns plus
    # the excess on each line
    assert delay == pytest.approx(0.2007e-9 + sum(0.2e-9 + ARRAY_EXCESS[cell] for cell in model.LINE_CELLS),
                                  abs=1e-15)


def test_array_swapped_line_and_bypass_flip_the_sign(tmp_path):
    record = read_wave(write_edges(tmp_path / "wave.txt", array_edges(swap=True), blocks.array_saves()))
    lines = blocks.measure_array(record, VDD)[0]
    for cell in model.LINE_CELLS:
        assert lines[cell] == pytest.approx(-ARRAY_EXCESS[cell], abs=1e-15)


def test_array_missing_edge_fails(tmp_path):
    edges = array_edges()
    del edges["cb2"]
    record = read_wave(write_edges(tmp_path / "wave.txt", edges, blocks.array_saves()))
    with pytest.raises(blocks.BlockError, match="cb2"):
        blocks.measure_array(record, VDD)


def cell_edges(mux_a, mux_b, wrong=None):
    """Each cell: earlier input at 0.3 ns, later 20 ps after, through 0.6 ns
    to the line and pass outputs, plus the path differences given."""
    edges = {}
    for kind in blocks.CELL_KINDS:
        for granted in ("a", "b"):
            name = f"{kind}_{granted}"
            earlier, later = ("ca", "cb") if granted == "a" else ("cb", "ca")
            edges[f"{earlier}_{name}"] = 0.3e-9
            edges[f"{later}_{name}"] = 0.32e-9
            difference = mux_a[kind] if granted == "a" else mux_b[kind]
            edges[f"pass_{name}"] = 0.32e-9 + 0.6e-9
            edges[f"line_{name}"] = 0.3e-9 + 0.6e-9 + difference
            grant = "q1" if granted == "a" else "q2"
            if name == wrong:
                grant = "q2" if grant == "q1" else "q1"
            edges[f"{grant}_{name}"] = 0.5e-9
    return edges


def test_cells_known_answer(tmp_path):
    mux_a = {"unit": -0.5e-12, "last": 1.5e-12}
    mux_b = {"unit": -1.0e-12, "last": 2.5e-12}
    record = read_wave(write_edges(tmp_path / "wave.txt", cell_edges(mux_a, mux_b), blocks.cell_saves()))
    found, delays = blocks.measure_cells(record, VDD)
    for kind in blocks.CELL_KINDS:
        assert found[f"{kind}_a"] == pytest.approx(mux_a[kind], abs=1e-15)
        assert found[f"{kind}_b"] == pytest.approx(mux_b[kind], abs=1e-15)
        assert delays[kind] == pytest.approx(1.2e-9 + mux_a[kind], abs=1e-15)


def test_cells_wrong_grant_fails(tmp_path):
    zero = {"unit": 0.0, "last": 0.0}
    record = read_wave(write_edges(tmp_path / "wave.txt", cell_edges(zero, zero, wrong="last_b"),
                                   blocks.cell_saves()))
    with pytest.raises(blocks.BlockError, match="last cell did not grant trace b"):
        blocks.measure_cells(record, VDD)


def test_garbled_block_wave_fails(tmp_path):
    path = write_edges(tmp_path / "wave.txt", array_edges(), blocks.array_saves())
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        read_wave(path)
