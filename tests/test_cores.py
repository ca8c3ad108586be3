# ------------------------------------------------------------------------------
# test_cores.py    the core cut below a cell, and the sweep's tolerance stages
# ------------------------------------------------------------------------------

import pytest

from benches import common, sweep


def instances(path):
    return {line.split()[0] for line in path.read_text().splitlines()
            if line.split() and line[0] not in "*+."}


def test_whole_core_is_the_product_netlist(tmp_path):
    path, gone = common.cut_core(0, tmp_path)
    assert path == common.CORE and gone == frozenset()


def test_cut_below_e4_keeps_the_array_and_the_inputs(tmp_path):
    path, gone = common.cut_core(4, tmp_path)
    kept = instances(path)
    assert {"xarray", "xe5", "xe4", "xin_s", "xin_r", "cw_ca0", "cw_cb0"} <= kept
    assert not kept & {"xe3", "xe2", "xe1", "xm0", "xbq1_0", "xbq2_0", "cw_g1_0", "cw_g2_0"}
    assert {"q1_3", "q2_3", "q1_0", "q2_0", "xcore.g1_0", "xcore.g2_0"} <= gone
    assert not gone & {"q1_4", "q1_5", "xcore.ca3", "xcore.ca0", "xcore.line3"}
    assert path.read_text().rstrip().endswith(".ends mtb_core")


def test_cut_below_e1_drops_only_cell_zero(tmp_path):
    path, gone = common.cut_core(1, tmp_path)
    assert {"xe1", "xe2"} <= instances(path) and "xm0" not in instances(path)
    assert {"q1_0", "q2_0"} <= gone and "q1_1" not in gone


def test_nodes_in_the_cut_core(tmp_path):
    _, gone = common.cut_core(3, tmp_path)
    assert common.in_core("xcore.xe3.xtm_a.p2a", 3, gone)
    assert common.in_core("xcore.xarray.l16_1", 3, gone)
    assert not common.in_core("xcore.xe2.xtm_a.p2a", 3, gone)
    assert not common.in_core("xcore.xm0.n1", 3, gone)
    assert not common.in_core("q1_2", 3, gone)
    # a prefix of another cell's name is not that cell
    assert common.in_core("xcore.xe5.xm.n1", 3, gone)


def test_missing_cell_in_the_core_fails(tmp_path, monkeypatch):
    garbled = tmp_path / "core.spice"
    garbled.write_text("\n".join(line for line in common.CORE.read_text().splitlines()
                                 if not line.startswith("xe2")) + "\n")
    monkeypatch.setattr(common, "CORE", garbled)
    with pytest.raises(RuntimeError, match="xe2"):
        common.cut_core(3, tmp_path / "out")


def test_relaxation_stages_known_times():
    period, high = sweep.PERIOD, sweep.HIGH
    stages = sweep.relaxations([100e-12, -5e-9, 20e-12], 2e-9)
    times = [float(conditions[0].split(">")[1]) for conditions, _ in stages]
    assert times == pytest.approx([2e-9 + 100e-12 + high + sweep.LOOSE_AFTER,
                                   2e-9 + period - sweep.TIGHT_BEFORE,
                                   2e-9 + period + 5e-9 + high + sweep.LOOSE_AFTER,
                                   2e-9 + 2 * period - sweep.TIGHT_BEFORE,
                                   2e-9 + 3 * period])
    assert [commands for _, commands in stages] == [
        [], ["option reltol=0.0003"], ["option reltol=0.0001"], ["option reltol=0.0003"],
        ["option reltol=0.0001"]]
    # every stage lies after the one before it
    assert times == sorted(times)
