# ------------------------------------------------------------------------------
# test_energy.py    supply energy per conversion
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from mtb.energy import EnergyError, energy_per_conversion
from mtb.wave import WaveformError, read_wave

CASES = Path(__file__).parent / "cases"
PERIOD = 25e-9


def pulses(amplitude, count=10, width=1e-9):
    """The supply branch current of ngspice, negative while the source
    delivers, with one rectangular pulse a period."""
    time, current = [0.0], [0.0]
    for number in range(count):
        start = number * PERIOD + 5e-9
        time += [start, start + 1e-13, start + width, start + width + 1e-13]
        current += [0.0, -amplitude, -amplitude, 0.0]
    time.append(count * PERIOD)
    current.append(0.0)
    return np.array(time), np.array(current)


def test_one_milliampere_nanosecond():
    time, current = pulses(1e-3)
    energy = energy_per_conversion(time, current, 1.2, 1e-9, 8, PERIOD)
    assert energy == pytest.approx(1.2e-12, rel=1e-3)


def test_factor_two_shows():
    time, current = pulses(2e-3)
    assert energy_per_conversion(time, current, 1.2, 1e-9, 8, PERIOD) == pytest.approx(2.4e-12, rel=1e-3)


def test_flipped_sign_fails():
    time, current = pulses(1e-3)
    with pytest.raises(EnergyError, match="sign"):
        energy_per_conversion(time, -current, 1.2, 1e-9, 8, PERIOD)


@pytest.mark.parametrize("begin, conversions", [(-1e-9, 8), (1e-9, 12), (1e-9, 0)])
def test_window_outside_fails(begin, conversions):
    time, current = pulses(1e-3)
    with pytest.raises(EnergyError):
        energy_per_conversion(time, current, 1.2, begin, conversions, PERIOD)


def test_garbled_values_fail():
    time, current = pulses(1e-3)
    current[7] = np.nan
    with pytest.raises(EnergyError, match="NaN"):
        energy_per_conversion(time, current, 1.2, 1e-9, 8, PERIOD)
    time, current = pulses(1e-3)
    with pytest.raises(EnergyError, match="increase"):
        energy_per_conversion(time[::-1], current, 1.2, 1e-9, 8, PERIOD)
    with pytest.raises(EnergyError):
        energy_per_conversion(time, current[:-1], 1.2, 1e-9, 8, PERIOD)


def test_missing_current_column_fails():
    with pytest.raises(WaveformError, match="i\\(vdd_ip\\)"):
        read_wave(CASES / "known_codes.txt", ["i(vdd_ip)"])
    with pytest.raises(WaveformError, match="non-numeric"):
        read_wave(CASES / "garbled_wave.txt", ["i(vdd_ip)"])
