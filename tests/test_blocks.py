# ------------------------------------------------------------------------------
# test_blocks.py    measures of the model's block runs
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from benches import blocks
from mtb import model
from mtb.wave import WaveformError, read_wave

VDD = 1.2
RAMP = 30e-12


def write_edges(path, edges, nodes, falling=()):
    """A wrdata file of linear ramps centred on the given times; a node
    without a time stays low, and a node in falling starts high."""
    times = np.unique(np.concatenate([[0.0, 12e-9]] + [[t - RAMP / 2, t + RAMP / 2] for t in edges.values()]))
    columns = []
    for node in nodes:
        if node not in edges:
            columns.append(np.zeros_like(times))
            continue
        ramp = np.clip((times - edges[node]) / RAMP + 0.5, 0, 1) * VDD
        columns.append(VDD - ramp if node in falling else ramp)
    lines = ["time " + " ".join(f"v({node})" for node in nodes)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(times, *columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# array run
# ------------------------------------------------------------------------------

# line i of the known array: 2^(i-1) LSB of 20 ps over the bypass, plus i ps
ARRAY_EXCESS = {cell: (model.WEIGHT[cell] * 20 + cell) * 1e-12 for cell in model.LINE_CELLS}
STARTS = blocks.schedule(440e-12, 45e-12)[0]


def array_edges(swap=False):
    edges = {"s": 0.30e-9, "r": 0.30e-9, "ca5": 0.40e-9, "cb5": 0.4007e-9}
    for cell in model.LINE_CELLS:
        start = STARTS[cell]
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
    lines, inputs = blocks.measure_array(record, VDD)
    for cell in model.LINE_CELLS:
        assert lines[cell] == pytest.approx(ARRAY_EXCESS[cell], abs=1e-15)
    assert inputs == pytest.approx(0.7e-12, abs=1e-15)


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


def test_schedule_known_answer():
    # Tm 440 ps and pairs of 45 ps: cell 5's drivers after its inputs (two
    # pairs) and QUIET, then each line's Tm, its pairs, three pairs of
    # drivers and cell inputs, and QUIET
    starts, end = blocks.schedule(440e-12, 45e-12)
    assert starts[5] == pytest.approx(0.2e-9 + 90e-12 + 0.2e-9)
    assert starts[4] - starts[5] == pytest.approx(440e-12 + (8 + 3) * 45e-12 + 0.2e-9)
    assert starts[1] - starts[2] == pytest.approx(440e-12 + (1 + 3) * 45e-12 + 0.2e-9)
    assert end - starts[1] == pytest.approx(440e-12 + 3.5 * 45e-12 + 0.2e-9)
    # a slower Tm stretches every gap by the same amount
    slower = blocks.schedule(640e-12, 45e-12)[0]
    assert slower[1] - slower[5] == pytest.approx(starts[1] - starts[5] + 4 * 200e-12)


def test_pulsing_source_falls_half_a_period_later():
    assert blocks.source("va", "sa", 1e-9, 1.2) == "va  sa  0  pwl(0.000000e+00 0 1.000000e-09 0 1.040000e-09 1.2)"
    pulse = blocks.source("va", "sa", 1e-9, 1.2, pulse=True)
    assert pulse.endswith("1.040000e-09 1.2 1.350000e-08 1.2 1.354000e-08 0)")


# ------------------------------------------------------------------------------
# cell run
# ------------------------------------------------------------------------------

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
    found = blocks.measure_cells(record, VDD)
    for kind in blocks.CELL_KINDS:
        assert found[f"{kind}_a"] == pytest.approx(mux_a[kind], abs=1e-15)
        assert found[f"{kind}_b"] == pytest.approx(mux_b[kind], abs=1e-15)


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


# ------------------------------------------------------------------------------
# latch runs
# ------------------------------------------------------------------------------

def latch_record(tmp_path, key, a_time, b_time, grant, swing=0.1):
    """Inputs rising at the given times, the latch nodes parting by swing V
    over the 30 ps after the later input, towards the grant."""
    ca, cb, q1, q2, n1, n2 = blocks.latch_nodes(key)
    later = max(a_time, b_time)
    times = np.linspace(0, 1e-9, 1001)
    columns = {ca: np.clip((times - a_time) / RAMP + 0.5, 0, 1) * VDD,
               cb: np.clip((times - b_time) / RAMP + 0.5, 0, 1) * VDD,
               q1: np.where(times > 0.8e-9, VDD, 0.0) if grant in ("a", "both") else np.zeros_like(times),
               q2: np.where(times > 0.8e-9, VDD, 0.0) if grant in ("b", "both") else np.zeros_like(times)}
    part = swing * np.clip((times - later) / 30e-12, 0, 1) * (1 if grant == "a" else -1)
    columns[n1] = 0.6 - part / 2
    columns[n2] = 0.6 + part / 2
    nodes = list(columns)
    lines = ["time " + " ".join(f"v({node})" for node in nodes)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(times, *(columns[n] for n in nodes))]
    path = tmp_path / f"latch{key}_{grant}.txt"
    path.write_text("\n".join(lines) + "\n")
    return read_wave(path)


@pytest.mark.parametrize("key", list(blocks.LATCHES))
def test_latch_trial_known_answer(tmp_path, key):
    # trace b 1.5 ps late at the inputs and granted a: the difference grows
    # positive from the later input on
    record = latch_record(tmp_path, key, 0.3e-9, 0.3015e-9, "a")
    trial, residue = blocks.latch_trial(record, key, 1e-12, VDD)
    assert residue == pytest.approx(1.5e-12, abs=1e-16)
    assert trial.above and trial.separation == 1e-12
    assert trial.tau[0] >= 0 and trial.tau[0] < 1e-12
    assert trial.difference[-1] == pytest.approx(0.1)

    # exchanged: a late, granted b
    record = latch_record(tmp_path, key, 0.3015e-9, 0.3e-9, "b")
    trial, residue = blocks.latch_trial(record, key, -1e-12, VDD)
    assert residue == pytest.approx(-1.5e-12, abs=1e-16)
    assert not trial.above and trial.difference[-1] == pytest.approx(-0.1)


def test_latch_granting_both_fails(tmp_path):
    record = latch_record(tmp_path, "5a", 0.3e-9, 0.3e-9, "both")
    with pytest.raises(blocks.BlockError, match="granted both"):
        blocks.latch_trial(record, "5a", 0.0, VDD)


def test_latch_circuits_hold_only_the_latches_named():
    text = "\n".join(blocks.latch_circuit(VDD, {"5b": 1e-12, "0b": -2e-12}))
    assert "xcell5b " in text and "xm0b " in text and "5a" not in text and "0a" not in text
    assert "sb_0b  0  pwl(0.000000e+00 0 1.980000e-10 0" in text
    assert "xm0b  ca0b cb0b g1_0b g2_0b" in text


def test_offset_is_the_mean_of_both_histories():
    after_a = blocks.Side(0.06e-12, 0.0125e-12, (0.04e-12, 0.05e-12))
    after_b = blocks.Side(-0.03e-12, 0.0125e-12, (-0.05e-12, -0.03e-12))
    found = blocks.Offset({"a": after_a, "b": after_b})
    assert found.offset == pytest.approx(0.0025e-12)
    assert found.memory == pytest.approx(0.0425e-12)
    assert found.balance == pytest.approx(0.015e-12)
    assert blocks.Offset({"a": after_b, "b": after_a}).memory == pytest.approx(-0.0425e-12)


# ------------------------------------------------------------------------------
# block noise
# ------------------------------------------------------------------------------

NETLIST = """* cells
.subckt chain in out vdd vss
* first stage
xn1 m1 in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp1 m1 in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ restore
xp2a p2a m1 vdd vdd sg13_lv_pmos w=0.65u l=0.13u ng=1
xp2b out m1
+ p2a vdd sg13_lv_pmos w=0.65u l=0.13u ng=1
xn2 out m1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xr out tail vss rppd w=0.5u l=2u
.ends chain
.subckt gate a b y vdd vss
xna y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xnb y b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xq q y vss vss other_model w=1u
.ends gate
"""


def test_stage_follows_stacks_and_stops_at_ports():
    assert blocks.stage(NETLIST, "chain", "m1") == {"xn1", "xp1"}
    assert blocks.stage(NETLIST, "chain", "out") == {"xp2a", "xp2b", "xn2", "xr"}
    ports, devices = blocks.subcircuits(NETLIST)["chain"]
    assert ports == ["in", "out", "vdd", "vss"] and len(devices) == 6


def test_stage_of_an_absent_node_or_foreign_device_fails():
    with pytest.raises(blocks.BlockError, match="no device on node m9"):
        blocks.stage(NETLIST, "chain", "m9")
    with pytest.raises(blocks.BlockError, match="no subcircuit"):
        blocks.stage(NETLIST, "nochain", "m1")
    with pytest.raises(blocks.BlockError, match="no kit MOS"):
        blocks.stage(NETLIST, "gate", "y")


def test_top_node_maps_ports_and_inner_nodes():
    block = blocks.BLOCKS["mux"]
    ports = ["a", "b", "sel", "line", "pass", "vdd", "vss"]
    assert blocks.top_node(block, ports, "line") == "out"
    assert blocks.top_node(block, ports, "selb") == "xdut.selb"


def noise_section(total, sources, extra=()):
    """A 'print all' of one analysis: each device's own total (which ngspice
    overstates), then its sources; the grand total is given."""
    lines = [f"inoise_total = {total * 3:.10e}", f"onoise_total = {total:.10e}"]
    for device, values in sources.items():
        lines.append(f"onoise_total_{device} = {math.sqrt(sum(v * v for v in values)) * 1.3:.10e}")
        lines += [f"onoise_total_{device}_{name} = {value:.10e}" for name, value in zip(("idid", "flicker", "igig"), values)]
    lines += list(extra)
    return "\n".join(lines) + "\n"


SOURCES = {"n.xdut.xn1.nsg13_lv_nmos": (3e-4, 0.0, 4e-4),
           "n.xdut.xr.nr1": (1e-4,),
           "n.xload.xn1.nsg13_lv_nmos": (2e-4,)}


def test_device_noise_known_answer():
    total = math.sqrt(3e-4 ** 2 + 4e-4 ** 2 + 1e-4 ** 2 + 2e-4 ** 2)
    found, shares = blocks.device_noise(noise_section(total, SOURCES))
    assert found == pytest.approx(total)
    assert shares["xn1"] == pytest.approx(25e-8)
    assert shares["xr"] == pytest.approx(1e-8)
    assert shares["n.xload.xn1"] == pytest.approx(4e-8)


def test_device_noise_with_spaces_and_repeated_names():
    # the resistor's sources carry spaces, and one source name appears twice
    extra = ["onoise_total_n.xdut.xr2.nr1 = 9.0e-04",
             "onoise_total_n.xdut.xr2.nr1_body thermal noise = 3.0e-04",
             "onoise_total_n.xdut.xr2.nr1_end 1 resistance thermal noise = 4.0e-04",
             "onoise_total_n.xdut.xn1.nsg13_lv_nmos_flicker = 0.0"]
    total = math.sqrt(3e-4 ** 2 + 4e-4 ** 2 + 1e-4 ** 2 + 2e-4 ** 2 + 3e-4 ** 2 + 4e-4 ** 2)
    _, shares = blocks.device_noise(noise_section(total, SOURCES, extra))
    assert shares["xr2"] == pytest.approx(25e-8)


def test_device_noise_that_does_not_add_up_fails():
    with pytest.raises(blocks.BlockError, match="adds up"):
        blocks.device_noise(noise_section(1e-3, SOURCES))
    with pytest.raises(blocks.BlockError, match="0 lines of onoise_total"):
        blocks.device_noise("inoise_total = 1e-3\n")


def test_read_noise_needs_every_node_in_order():
    total = math.sqrt(3e-4 ** 2 + 4e-4 ** 2 + 1e-4 ** 2 + 2e-4 ** 2)
    log = ("noise at xdut.mid\n" + noise_section(total, SOURCES) + "Doing analysis\n"
           + "noise at out\n" + noise_section(total, SOURCES))
    found = blocks.read_noise(log, ["xdut.mid", "out"])
    assert list(found) == ["xdut.mid", "out"]
    with pytest.raises(blocks.BlockError, match="expected"):
        blocks.read_noise(log, ["out", "xdut.mid"])
    with pytest.raises(blocks.BlockError, match="expected"):
        blocks.read_noise(log, ["xdut.mid", "out", "xdut.m3"])


def test_dc_levels_known_answer_and_missing_node():
    log = "v(xdut.mid) = 6.9997893796e-01\nv(out) = 6.0010843780e-01\n"
    assert blocks.dc_levels(log, ["xdut.mid", "out"]) == {"xdut.mid": pytest.approx(0.69997893796),
                                                           "out": pytest.approx(0.6001084378)}
    with pytest.raises(blocks.BlockError, match="v\\(xdut.m2\\)"):
        blocks.dc_levels(log, ["xdut.m2"])


def test_crossing_after_known_slope_either_way(tmp_path):
    # 1.2 V over 30 ps is 40 mV/ps, rising on out and falling on n1
    record = read_wave(write_edges(tmp_path / "wave.txt", {"out": 0.5e-9, "n1": 0.7e-9}, ["out", "n1"],
                                   falling=("n1",)))
    time, slope = blocks.crossing_after(record, "out", 0.3, 0.1e-9)
    assert time == pytest.approx(0.5e-9 - 7.5e-12, abs=1e-15)
    assert slope == pytest.approx(40e9, rel=1e-3)
    time, slope = blocks.crossing_after(record, "n1", 0.3, 0.1e-9)
    assert time == pytest.approx(0.7e-9 + 7.5e-12, abs=1e-15)
    assert slope == pytest.approx(40e9, rel=1e-3)
    with pytest.raises(blocks.BlockError, match="does not cross"):
        blocks.crossing_after(record, "out", 0.3, 0.6e-9)
