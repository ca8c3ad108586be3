# ------------------------------------------------------------------------------
# test_tdc.py    converter function for system simulation
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from mtb import model, tdc
from mtb.codes import gray_to_code, ideal_code

LSB = 20e-12


def parameter_file(tmp_path, parameters, name="parameters.toml"):
    path = tmp_path / name
    model.write(parameters, path)
    return path


def with_jitter(parameters, sigma):
    return model.Parameters(**{**parameters.__dict__, "jitter": {block: sigma for block in model.PATH_BLOCKS}})


def test_ideal_part_is_floor_at_and_either_side_of_every_transition(tmp_path):
    converter = tdc.Converter(parameter_file(tmp_path, model.ideal(LSB, "tt")))
    times = model.transitions(converter.part)
    at = np.array([times[k] for k in model.TRANSITIONS])
    below = np.nextafter(at, -np.inf)
    above = np.nextafter(at, np.inf)
    assert list(converter(at)) == list(model.TRANSITIONS)
    assert list(converter(below)) == [k - 1 for k in model.TRANSITIONS]
    assert list(converter(above)) == list(model.TRANSITIONS)

    # and a dense sweep away from the transitions
    dt = np.linspace(-40.3, 40.3, 4001) * LSB
    assert np.array_equal(converter(dt), ideal_code(dt, LSB))


def test_saturation_beyond_the_range(tmp_path):
    converter = tdc.Converter(parameter_file(tmp_path, model.ideal(LSB, "tt")))
    assert converter(5e-9) == 31 and converter(-5e-9) == -32
    assert converter(32.5 * LSB) == 31 and converter(-32.5 * LSB) == -32
    assert list(converter([np.inf, -np.inf])) == [31, -32]


def test_exchanged_inputs_flip_the_sign(tmp_path):
    # S leading R by x reads floor(x / LSB); R leading S by x reads
    # floor(-x / LSB), which is -floor(x / LSB) - 1 between transitions
    converter = tdc.Converter(parameter_file(tmp_path, model.ideal(LSB, "tt")))
    s_time, r_time = 1e-9, 1e-9 + 5.3 * LSB
    assert converter(r_time - s_time) == 5
    assert converter(s_time - r_time) == -6
    dt = (np.arange(-31, 31) + 0.37) * LSB
    assert np.array_equal(converter(-dt), -converter(dt) - 1)


def test_scalar_and_shape(tmp_path):
    converter = tdc.Converter(model.ideal(LSB, "tt"))
    assert isinstance(converter(0.5 * LSB), int)
    assert converter(np.zeros((3, 4))).shape == (3, 4)


def test_every_gray_word_decodes_as_the_logic_does():
    # a part whose residues are forced by large lines: walk every code and
    # compare with the Gray decode of the ideal grants
    converter = tdc.Converter(model.ideal(LSB, "tt"))
    for code in range(-32, 32):
        dt = (code + 0.5) * LSB
        grants = []
        slope, constant = 1.0, 0.0
        for cell in model.LATCHES:
            residue = slope * dt + constant
            grants.append(1 if residue > 0 else 0)
            if cell:
                constant = (-constant if grants[-1] else constant) + model.WEIGHT[cell] * LSB
                slope = -slope if grants[-1] else slope
        assert converter(dt) == gray_to_code(grants) == code


def test_offset_and_lines_move_the_transitions_as_the_model_does(tmp_path):
    ideal = model.ideal(LSB, "tt")
    skewed = model.Parameters(**{**ideal.__dict__, "offset": {**ideal.offset, 5: 3e-12, 0: -1e-12},
                                 "line": {**ideal.line, 1: 1.2 * LSB}, "inputs": 0.5e-12})
    converter = tdc.Converter(parameter_file(tmp_path, skewed))
    times = model.transitions(converter.part)
    for k, t in times.items():
        assert converter(t - 1e-15) == k - 1
        assert converter(t + 1e-15) == k


def test_jitter_is_seeded_and_sized(tmp_path):
    # 0.2 ps in every block gives sqrt(53) * 0.2 ps on the path
    path = parameter_file(tmp_path, with_jitter(model.ideal(LSB, "tt"), 0.2e-12))
    first = tdc.Converter(path, jitter=True, seed=5)
    assert first.jitter == pytest.approx(math.sqrt(53) * 0.2e-12)
    dt = np.full(20000, LSB - first.jitter)
    codes = first(dt)
    assert np.array_equal(codes, tdc.Converter(path, jitter=True, seed=5)(dt))
    assert not np.array_equal(codes, tdc.Converter(path, jitter=True, seed=6)(dt))
    # one sigma below the code 0 to 1 transition: code 0 for 84 %
    assert np.mean(codes == 0) == pytest.approx(0.8413, abs=0.01)
    assert set(np.unique(codes)) == {0, 1}
    # the sequence continues from call to call
    assert not np.array_equal(first(dt), codes)


def test_jitter_needs_the_noise_table(tmp_path):
    path = parameter_file(tmp_path, model.ideal(LSB, "tt"))
    with pytest.raises(model.ModelError, match="no block noise"):
        tdc.Converter(path, jitter=True)
    assert tdc.Converter(path).jitter == 0.0


def test_zero_sigma_gives_the_nominal_part(tmp_path):
    nominal = model.read(parameter_file(tmp_path, model.ideal(LSB, "tt")))
    converter = tdc.Converter(nominal, cell_sigma=0.0, line_sigma=0.0, part_seed=9)
    assert converter.part.__dict__ == nominal.__dict__


def test_mismatch_draw_is_seeded_and_signed(tmp_path):
    nominal = model.ideal(LSB, "tt")
    first = tdc.draw_part(nominal, cell_sigma=1e-12, line_sigma={5: 2e-12}, seed=4)
    again = tdc.draw_part(nominal, cell_sigma=1e-12, line_sigma={5: 2e-12}, seed=4)
    other = tdc.draw_part(nominal, cell_sigma=1e-12, line_sigma={5: 2e-12}, seed=5)
    assert first.__dict__ == again.__dict__ and first.mux_a != other.mux_a
    draws = np.random.default_rng(4).standard_normal(10)
    for index, cell in enumerate(model.LINE_CELLS):
        assert first.mux_a[cell] == pytest.approx(1e-12 * draws[index])
        assert first.mux_b[cell] == pytest.approx(-1e-12 * draws[index])
    assert first.line[5] == pytest.approx(nominal.line[5] + 2e-12 * draws[5])
    assert first.line[4] == nominal.line[4]


def test_a_drawn_part_reads_its_code_widths():
    # where the draw crosses transitions the codes still follow the widths
    # that the model gives by path
    part = tdc.draw_part(model.ideal(LSB, "tt"), cell_sigma=0.6 * LSB, seed=2)
    times = model.transitions(part)
    widths = model.code_widths(np.array([times[k] for k in model.TRANSITIONS]))
    dt = np.linspace(-34, 34, 680001) * LSB
    counts = np.bincount(tdc.decide(part, dt) + 32, minlength=64)
    step = dt[1] - dt[0]
    assert np.allclose(counts[1:-1] * step, widths[1:-1], atol=1.01 * step)


def test_missing_or_garbled_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="not found"):
        tdc.Converter(tmp_path / "absent.toml")
    path = parameter_file(tmp_path, model.ideal(LSB, "tt"))
    path.write_text(path.read_text().replace('"5" = 320.000000', '"5" = 320.0.0', 1))
    with pytest.raises(model.ModelError, match="unreadable"):
        tdc.Converter(path)
    with pytest.raises(model.ModelError):
        tdc.Converter(model.ideal(LSB), cell_sigma=-1e-12)
    with pytest.raises(model.ModelError):
        tdc.Converter(model.ideal(LSB), line_sigma={6: 1e-12})
    with pytest.raises(model.ModelError, match="NaN"):
        tdc.Converter(model.ideal(LSB))([0.0, np.nan])
    with pytest.raises(model.ModelError):
        tdc.Converter(42)
