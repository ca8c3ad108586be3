# ------------------------------------------------------------------------------
# wave.py    waveform files of the benches
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


class Waveform:
    def __init__(self, path, names, columns):
        self.path = Path(path)
        self.names = list(names)
        self.columns = {name.lower(): column for name, column in zip(names, columns)}
        self.time = columns[0]

    def __contains__(self, name):
        return name.lower() in self.columns

    def __getitem__(self, name):
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise WaveformError(f"{self.path}: no column {name!r} (columns: {' '.join(self.names)})") from None


# ------------------------------------------------------------------------------
# reading
# ------------------------------------------------------------------------------

def read_wave(path, columns=()):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: file not found")
    lines = path.read_text(errors="replace").splitlines()
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise WaveformError(f"{path}: empty file")

    header_line, names = numbered[0]
    if any(_is_number(token) for token in names):
        raise WaveformError(f"{path}, line {header_line}: no header of column names "
                            "(run wrdata after 'set wr_vecnames')")
    if len(set(name.lower() for name in names)) != len(names):
        raise WaveformError(f"{path}, line {header_line}: repeated column name")

    rows = []
    for number, tokens in numbered[1:]:
        if len(tokens) != len(names):
            raise WaveformError(f"{path}, line {number}: {len(tokens)} values where the header "
                                f"has {len(names)} columns (truncated row)")
        row = []
        for token in tokens:
            try:
                value = float(token)
            except ValueError:
                raise WaveformError(f"{path}, line {number}: non-numeric value {token!r}") from None
            if not math.isfinite(value):
                raise WaveformError(f"{path}, line {number}: value {token!r} is not finite (NaN)")
            row.append(value)
        rows.append(row)
    if not rows:
        raise WaveformError(f"{path}: header but no data rows")

    data = np.array(rows, dtype=float)
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(f"{path}, line {numbered[bad + 1][0]}: time {data[bad, 0]:.6g} "
                            "is not after the previous row")

    wave = Waveform(path, names, [data[:, index] for index in range(len(names))])
    absent = [name for name in columns if name not in wave]
    if absent:
        raise WaveformError(f"{path}: no column {absent[0]!r} (columns: {' '.join(names)})")
    return wave


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


# ------------------------------------------------------------------------------
# measures
# ------------------------------------------------------------------------------

def value_at(wave, name, time):
    column = wave[name]
    if not wave.time[0] <= time <= wave.time[-1]:
        raise WaveformError(f"{wave.path}: time {time:.6g} is outside the record "
                            f"({wave.time[0]:.6g} to {wave.time[-1]:.6g})")
    return float(np.interp(time, wave.time, column))


def crossings(wave, name, level, direction="rise"):
    if direction not in ("rise", "fall", "both"):
        raise ValueError(f"direction must be rise, fall or both, not {direction!r}")
    column = wave[name] - level
    above = column > 0
    start = np.nonzero(above[1:] != above[:-1])[0]
    if direction == "rise":
        start = start[above[start + 1]]
    elif direction == "fall":
        start = start[~above[start + 1]]

    # a sample exactly on the level counts as below, so a touch from below is no crossing
    first = column[start]
    second = column[start + 1]
    fraction = first / (first - second)
    return wave.time[start] + fraction * (wave.time[start + 1] - wave.time[start])


def word_at(wave, names, time, vdd):
    bits = []
    for name in names:
        voltage = value_at(wave, name, time)
        if 0.3 * vdd < voltage < 0.7 * vdd:
            raise WaveformError(f"{wave.path}: {name} is undecided at {time:.6g} "
                                f"({voltage:.3f} V with vdd {vdd:g} V)")
        bits.append(1 if voltage >= 0.7 * vdd else 0)
    return tuple(bits)
