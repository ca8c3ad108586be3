# ------------------------------------------------------------------------------
# test_curves.py    sweep, model and energy curves of a run
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest

from mtb import curves
from mtb.curves import CurveError
from mtb.energy import EnergyError
from mtb.wave import WaveformError

CASES = Path(__file__).parent / "cases"
ENERGY = CASES / "run_small" / "ci_output" / "signoff" / "muntimebalance" / "spec" / "energy" / "tt" / "run002"
SWEEP = CASES / "run_small" / "ci_output" / "signoff" / "muntimebalance" / "spec" / "sweep" / "tt" / "sweep.csv"
PERIOD = 25e-9


# ------------------------------------------------------------------------------
# model
# ------------------------------------------------------------------------------

def test_model_of_a_typical_run():
    model = curves.read_model(CASES / "model_tt.csv")
    assert model.k[0] == -31 and model.k[-1] == 31 and model.dnl_lsb.size == 62
    assert model.inl_lsb.max() == pytest.approx(0.12719)
    assert model.k[np.argmax(model.inl_lsb)] == -19
    assert model.inl_lsb.min() == pytest.approx(-0.10353)
    assert model.dnl_lsb.max() == pytest.approx(0.09974)
    assert model.dnl_lsb.min() == pytest.approx(-0.07177)


def edited(tmp_path, change):
    lines = (CASES / "model_tt.csv").read_text().splitlines()
    path = tmp_path / "model.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:20] + lines[21:], "k must run"),
    (lambda lines: [lines[0]] + lines[1:][::-1], "k must run"),
    (lambda lines: lines[:5] + [lines[5].rsplit(",", 1)[0] + ",nan"] + lines[6:], "not finite"),
    (lambda lines: lines[:-1] + [lines[-1].replace("nan", "0.01")], "code 31"),
    (lambda lines: [lines[0].replace("dnl_lsb", "dnl")] + lines[1:], "no column dnl_lsb"),
    (lambda lines: lines[:3] + [lines[3].replace(",", ";")] + lines[4:], "cells against"),
    (lambda lines: lines[:1], "no rows"),
])
def test_garbled_model_fails(tmp_path, change, message):
    with pytest.raises(CurveError, match=message):
        curves.read_model(edited(tmp_path, change))


# ------------------------------------------------------------------------------
# sweep
# ------------------------------------------------------------------------------

def test_sweep_known():
    sweep = curves.read_sweep(SWEEP)
    assert sweep.lsb_ps == 20.0 and sweep.zero_ps == -0.5
    assert list(sweep.code - sweep.ideal) == [0, 1, 0, 0, 0, 0]


def test_sweep_with_two_lsb_values_fails(tmp_path):
    lines = SWEEP.read_text().splitlines()
    lines[2] = lines[2].replace(",20.0,", ",21.0,")
    path = tmp_path / "sweep.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CurveError, match="one value each"):
        curves.read_sweep(path)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(CurveError, match="no such file"):
        curves.read_sweep(tmp_path / "sweep.csv")


# ------------------------------------------------------------------------------
# energy run
# ------------------------------------------------------------------------------

def test_input_edges_of_the_deck():
    assert curves.pwl_edges(ENERGY / "deck.cir", "vs") == pytest.approx([2.22e-9, 27.32e-9])
    assert curves.pwl_edges(ENERGY / "deck.cir", "vr", rising=False) == pytest.approx([14.82e-9, 39.72e-9])


def test_known_energy_cycles():
    # 1 mA for 1 ns after the first edge and 0.5 mA for 1 ns after the fall,
    # at 1.2 V: 1.2 pJ and 0.6 pJ, with 20 nA of leakage besides
    cycles = curves.energy_cycles(ENERGY / "wave.txt", ENERGY / "deck.cir", 1.2, PERIOD)
    assert [cycle.dt for cycle in cycles] == pytest.approx([100e-12, -100e-12])
    for cycle in cycles:
        assert cycle.total == pytest.approx(1.8e-12, rel=1e-3)
        assert cycle.energy[-1] == pytest.approx(cycle.total, rel=1e-3)
        assert np.interp(cycle.later_fall, cycle.time, cycle.energy) == pytest.approx(1.2e-12, rel=1e-3)
        assert cycle.later_fall == pytest.approx(12.6e-9)
        assert curves.quiet_after_fall(cycle) == pytest.approx(1.9e-9, abs=2e-12)


def test_current_into_the_supply_fails(tmp_path):
    lines = (ENERGY / "wave.txt").read_text().splitlines()
    flipped = [lines[0]] + [" ".join([row.split()[0], str(-float(row.split()[1])), row.split()[2]])
                            for row in lines[1:]]
    (tmp_path / "wave.txt").write_text("\n".join(flipped) + "\n")
    with pytest.raises(EnergyError, match="sign"):
        curves.energy_cycles(tmp_path / "wave.txt", ENERGY / "deck.cir", 1.2, PERIOD)


def test_supply_still_drawing_fails():
    cycle = curves.energy_cycles(ENERGY / "wave.txt", ENERGY / "deck.cir", 1.2, PERIOD)[0]
    cycle.current[-3:] = 1e-3
    with pytest.raises(CurveError, match="end of the cycle"):
        curves.quiet_after_fall(cycle)


def test_deck_without_sources_fails(tmp_path):
    (tmp_path / "deck.cir").write_text("* energy bench\nvdd_ip vdd 0 1.2\n.end\n")
    with pytest.raises(CurveError, match="no PWL source vs"):
        curves.energy_cycles(ENERGY / "wave.txt", tmp_path / "deck.cir", 1.2, PERIOD)


def test_garbled_pwl_fails(tmp_path):
    text = (ENERGY / "deck.cir").read_text().replace("1.2 1.470000e-08", "1.2 1.47000Oe-08", 1)
    (tmp_path / "deck.cir").write_text(text)
    with pytest.raises(CurveError, match="not a number"):
        curves.energy_cycles(ENERGY / "wave.txt", tmp_path / "deck.cir", 1.2, PERIOD)


def test_wave_without_supply_fails(tmp_path):
    shutil.copy(ENERGY.parent / "run001" / "wave.txt", tmp_path / "wave.txt")
    with pytest.raises(WaveformError, match="i\\(vdd_ip\\)"):
        curves.energy_cycles(tmp_path / "wave.txt", ENERGY / "deck.cir", 1.2, PERIOD)


def test_transitions_of_a_typical_run():
    times = curves.read_transitions(CASES / "model_tt.csv")
    assert times.shape == (63,)
    assert np.all(np.diff(times) > 0)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:20] + lines[21:], "k must run"),
    (lambda lines: lines[:5] + [lines[5].replace(lines[5].split(",")[1], "nan", 1)] + lines[6:], "not finite"),
    (lambda lines: [lines[0].replace("t_ps", "t")] + lines[1:], "no column t_ps"),
])
def test_garbled_transitions_fail(tmp_path, change, message):
    with pytest.raises(CurveError, match=message):
        curves.read_transitions(edited(tmp_path, change))
