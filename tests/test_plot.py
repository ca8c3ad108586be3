# ------------------------------------------------------------------------------
# test_plot.py    code plot output
# ------------------------------------------------------------------------------

import numpy as np
import pytest
from matplotlib.image import imread

from mtb.codes import ideal_code
from mtb.plot import plot_codes


def test_plot_size(tmp_path):
    dt = np.linspace(-900, 900, 61)
    path = plot_codes(dt, ideal_code(dt, 25.0), 25.0, tmp_path / "codes.png", "tt")
    assert imread(path).shape[:2] == (400, 600)


def test_plot_with_zero(tmp_path):
    dt = np.linspace(-900, 900, 61) + 12.0
    path = plot_codes(dt, ideal_code(dt - 12.0, 25.0), 25.0, tmp_path / "codes.png", "tt", zero_ps=12.0)
    assert imread(path).shape[:2] == (400, 600)


def test_plot_length_mismatch(tmp_path):
    with pytest.raises(ValueError):
        plot_codes([0.0, 10.0], [0], 25.0, tmp_path / "codes.png")
