# ------------------------------------------------------------------------------
# test_model.py    error and noise model
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy import stats

from mtb import model
from mtb.codes import ideal_gray

LSB = 20e-12


def moved(parameters, **tables):
    return model.Parameters(**{**parameters.__dict__, **tables})


# ------------------------------------------------------------------------------
# transitions
# ------------------------------------------------------------------------------

def test_ideal_lines_give_no_inl_or_dnl():
    times = model.transitions(model.ideal(LSB))
    assert sorted(times) == list(range(-31, 32))
    for k, t in times.items():
        assert t == pytest.approx(k * LSB, abs=1e-18)
    result = model.linearity(times)
    assert result.lsb == pytest.approx(LSB)
    assert max(abs(value) for value in result.inl.values()) < 1e-9
    assert max(abs(value) for value in result.dnl.values()) < 1e-9
    assert sorted(result.dnl) == list(range(-31, 31))


def test_transitions_follow_the_gray_code():
    # either side of every model transition the ideal converter's grants differ
    times = model.transitions(model.ideal(LSB))
    for k, t in times.items():
        below, above = ideal_gray(t / LSB - 0.01), ideal_gray(t / LSB + 0.01)
        assert sum(x != y for x, y in zip(below, above)) == 1


def test_long_16_lsb_line_by_hand():
    # D5 = 17.6 LSB moves every positive transition up and every negative one
    # down by 1.6 LSB, so the LSB of the +-16 slope is 1.1 and code 0 and
    # code -1 are each 2.6 wide
    ideal = model.ideal(LSB)
    long = moved(ideal, line={**ideal.line, 5: 17.6 * LSB})
    result = model.linearity(model.transitions(long))
    assert result.lsb == pytest.approx(1.1 * LSB)
    assert result.dnl[0] == pytest.approx(2.6 / 1.1 - 1)
    assert result.dnl[-1] == pytest.approx(2.6 / 1.1 - 1)
    assert result.dnl[5] == pytest.approx(1 / 1.1 - 1)
    assert result.inl[31] == pytest.approx(32.6 / 1.1 - 31)
    assert result.inl[-31] == pytest.approx(-32.6 / 1.1 + 31)


def test_long_1_lsb_line_by_hand():
    # D1 = 1.1 LSB: t(+1) = 16 - 8 - 4 - 2 - 1.1 = 0.9 and t(-1) = -0.9, and
    # the +-16 transitions do not see it
    ideal = model.ideal(LSB)
    long = moved(ideal, line={**ideal.line, 1: 1.1 * LSB})
    times = model.transitions(long)
    assert times[1] == pytest.approx(0.9 * LSB)
    assert times[-1] == pytest.approx(-0.9 * LSB)
    result = model.linearity(times)
    assert result.lsb == pytest.approx(LSB)
    assert result.dnl[0] == pytest.approx(-0.1)
    assert result.dnl[1] == pytest.approx(0.1)
    assert result.dnl[-1] == pytest.approx(-0.1)
    assert result.dnl[-2] == pytest.approx(0.1)


def test_line_excess_shows_three_times_at_plus_one():
    # an excess e on every line adds once at +16 and three times at +1
    ideal = model.ideal(LSB)
    excess = 0.1 * LSB
    long = moved(ideal, line={cell: value + excess for cell, value in ideal.line.items()})
    times = model.transitions(long)
    assert times[16] == pytest.approx(16 * LSB + excess)
    assert times[1] == pytest.approx(LSB - 3 * excess)


def test_offsets_and_inputs():
    ideal = model.ideal(LSB)
    offset = moved(ideal, offset={**ideal.offset, 5: 2e-12})
    assert model.transition(offset, 0) == pytest.approx(2e-12)
    assert model.transition(offset, 1) == pytest.approx(LSB)

    # trace b later by 3 ps at cell 5 puts the zero 3 ps lower
    inputs = moved(ideal, inputs=3e-12)
    assert model.transition(inputs, 0) == pytest.approx(-3e-12)
    assert model.transition(inputs, 16) == pytest.approx(16 * LSB - 3e-12)


def test_multiplexer_sides():
    # trace a granted at cell 5 (positive dt) delays S by D5 + mux_a, trace b
    # granted delays R by D5 + mux_b
    ideal = model.ideal(LSB)
    skewed = moved(ideal, mux_a={**ideal.mux_a, 5: 1e-12}, mux_b={**ideal.mux_b, 5: -2e-12})
    assert model.transition(skewed, 16) == pytest.approx(16 * LSB + 1e-12)
    assert model.transition(skewed, -16) == pytest.approx(-16 * LSB + 2e-12)


# ------------------------------------------------------------------------------
# carries against transistors
# ------------------------------------------------------------------------------

def test_carry_errors_known_answer():
    ideal = model.ideal(LSB)
    measured = {k: k * LSB for k in model.CARRIES}
    measured[1] = 1.3 * LSB
    measured[-8] = -8.2 * LSB
    errors = model.carry_errors(ideal, measured)
    assert errors[1] == pytest.approx(-0.3)
    assert errors[-8] == pytest.approx(0.2)
    assert errors[16] == pytest.approx(0.0, abs=1e-12)


def test_carry_errors_refuse_exchanged_inputs():
    measured = {k: -k * LSB for k in model.CARRIES}
    with pytest.raises(model.ModelError):
        model.carry_errors(model.ideal(LSB), measured)
    with pytest.raises(model.ModelError):
        model.carry_errors(model.ideal(LSB), {16: LSB, -16: -LSB})


# ------------------------------------------------------------------------------
# mismatch and jitter
# ------------------------------------------------------------------------------

def test_code_zero_width_carries_every_cell():
    # t(+1) holds the path difference of all five cells and t(0) none
    sigma = model.width_sigma(model.ideal(LSB), 0.3)
    assert sigma[0] == pytest.approx(0.3 * math.sqrt(5))
    assert sigma[-1] == pytest.approx(0.3 * math.sqrt(5))
    # code 16 runs from t(16), after cell 5, to t(17), after cells 5 to 1
    assert sigma[16] == pytest.approx(0.3 * 2)
    assert model.dnl_at_sigma(model.ideal(LSB), 0.3, 3) == pytest.approx(3 * 0.3 * math.sqrt(5))


def test_missing_chance_known_answer():
    # code 0 of width 1 LSB and sigma sqrt(5) * 0.5 = 1.118 LSB: z = -0.894
    assert model.missing_chance(model.ideal(LSB), 0.5, 0) == pytest.approx(0.1855, abs=1e-4)
    # code 16 takes the spread of two cells, code 0 that of five
    assert model.missing_chance(model.ideal(LSB), 0.5, 16) < model.missing_chance(model.ideal(LSB), 0.5, 0)


def with_jitter(parameters, **sigmas):
    return moved(parameters, jitter={block: sigmas.get(block, 0.0) for block in model.PATH_BLOCKS})


def test_jitter_sums_variances_over_the_path():
    # 0.1 ps in each of the 10 Tm chains alone, then 0.3 ps in each input
    # buffer and 0.05 ps in each of the 16 unit pairs added
    tm_alone = with_jitter(model.ideal(LSB), tm=0.1e-12)
    assert model.jitter(tm_alone) == pytest.approx(0.1e-12 * math.sqrt(10))
    mixed = with_jitter(model.ideal(LSB), tm=0.1e-12, inbuf=0.3e-12, pair=0.05e-12)
    assert model.jitter(mixed) == pytest.approx(math.sqrt(10 * 0.01 + 2 * 0.09 + 16 * 0.0025) * 1e-12)
    breakdown = model.jitter_breakdown(mixed)
    assert breakdown["inbuf"] == pytest.approx(2 * 0.09e-24)
    assert breakdown["mutex"] == 0.0
    assert sum(model.PATH_BLOCKS.values()) == 53


def test_jitter_without_block_noise_fails():
    with pytest.raises(model.ModelError, match="no block noise"):
        model.jitter(model.ideal(LSB))
    partial = moved(model.ideal(LSB), jitter={"tm": 1e-12})
    with pytest.raises(model.ModelError, match="no noise of"):
        model.jitter(partial)


# ------------------------------------------------------------------------------
# parts with mismatch
# ------------------------------------------------------------------------------

def test_line_sigma_alone_in_code_zero():
    # code 0 runs from t(0) = 0 to t(1) = D5 - D4 - D3 - D2 - D1, five lines
    sigma = model.width_sigma(model.ideal(LSB), 0.0, {cell: 0.1 for cell in model.LINE_CELLS})
    assert sigma[0] == pytest.approx(0.1 * math.sqrt(5))
    assert sigma[-1] == pytest.approx(0.1 * math.sqrt(5))
    # D1 alone moves t(1) and t(-1) but not t(0)
    only_one = model.width_sigma(model.ideal(LSB), 0.0, {1: 0.2})
    assert only_one[0] == pytest.approx(0.2) and only_one[16] == pytest.approx(0.2)
    assert only_one[15] == pytest.approx(0.2) and only_one[4] == pytest.approx(0.2)


def test_code_widths_by_path():
    times = np.array([k * LSB for k in model.TRANSITIONS], dtype=float)
    widths = model.code_widths(times)
    assert widths.shape == (64,) and np.isinf(widths[0]) and np.isinf(widths[-1])
    assert np.allclose(widths[1:-1], LSB)

    # t(0) moved past t(1): code 0 is missing, -1 runs from t(-1) to t(0)
    # and code 1 from t(0) to t(2); differences of neighbours would read
    # -0.5, 2.5 and 1 LSB
    times[0 - model.TRANSITIONS[0]] = 1.5 * LSB
    widths = model.code_widths(times)
    assert widths[32] == 0.0
    assert widths[31] == pytest.approx(2.5 * LSB)
    assert widths[33] == pytest.approx(0.5 * LSB)
    with pytest.raises(model.ModelError):
        model.code_widths(times[:-1])


def test_population_without_mismatch():
    found = model.population(model.ideal(LSB), 0.0, count=50)
    assert (found.within, found.lock, found.parts) == (1.0, 1.0, 50)
    # a 16 LSB line 0.6 LSB long puts code 0 at DNL +0.55 in every part
    long = moved(model.ideal(LSB), line={**model.ideal(LSB).line, 5: 16.6 * LSB})
    assert model.population(long, 0.0, count=50).within == 0.0


def test_population_known_answers():
    # lines alone: codes 0 and -1 share D5 - D4 - D3 - D2 - D1, so both are
    # present exactly where code 0 is, with z = 1 / (0.3 sqrt 5)
    lines = {cell: 0.3 for cell in model.LINE_CELLS}
    found = model.population(model.ideal(LSB), 0.0, lines, count=4000, seed=1)
    assert found.lock == pytest.approx(stats.norm.cdf(1 / (0.3 * math.sqrt(5))), abs=0.012)

    # cells alone: code 0 is missing as often as its normal width says
    times = model.draw_parts(model.ideal(LSB), 0.3, count=4000, seed=1)
    missing = np.mean(model.code_widths(times)[:, 32] == 0)
    assert missing == pytest.approx(model.missing_chance(model.ideal(LSB), 0.3, 0), abs=0.012)


def test_population_seeds_reproduce():
    first = model.population(model.ideal(LSB), 0.3, count=500, seed=3)
    assert first == model.population(model.ideal(LSB), 0.3, count=500, seed=3)
    assert first != model.population(model.ideal(LSB), 0.3, count=500, seed=4)


def test_bad_sigmas_fail():
    with pytest.raises(model.ModelError):
        model.population(model.ideal(LSB), -0.1, count=10)
    with pytest.raises(model.ModelError):
        model.population(model.ideal(LSB), 0.1, {6: 0.1}, count=10)
    with pytest.raises(model.ModelError):
        model.population(model.ideal(LSB), math.nan, count=10)
    with pytest.raises(model.ModelError):
        model.population(model.ideal(LSB), 0.1, count=0)


def test_extremes_in_both_orders():
    assert model.extremes([0.2, -0.3, 0.1]) == (-0.3, 0.2)
    assert model.extremes([0.1, 0.2, -0.3]) == (-0.3, 0.2)
    assert model.extremes([0.1, 0.2]) == (0.0, 0.2)


# ------------------------------------------------------------------------------
# parameter file
# ------------------------------------------------------------------------------

def test_parameter_file_round_trip(tmp_path):
    parameters = moved(model.ideal(LSB, "tt"), inputs=0.05e-12, pair_delay=45e-12)
    parameters.line[3] = 83.24e-12
    path = tmp_path / "parameters.toml"
    model.write(parameters, path)
    kept = model.read(path)
    assert kept.corner == "tt"
    assert kept.line[3] == pytest.approx(83.24e-12)
    assert kept.inputs == pytest.approx(0.05e-12)
    assert kept.jitter == {}
    assert model.transitions(kept)[3] == pytest.approx(model.transitions(parameters)[3], abs=1e-18)

    noisy = with_jitter(parameters, tm=0.644e-12, mutex=0.135e-12)
    model.write(noisy, path)
    assert model.read(path).jitter["tm"] == pytest.approx(0.644e-12)
    assert model.jitter(model.read(path)) == pytest.approx(model.jitter(noisy))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="not found"):
        model.read(tmp_path / "absent.toml")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.toml"
    model.write(model.ideal(LSB, "tt"), path)
    text = path.read_text()

    path.write_text(text.replace('"3" = 80.000000', '"3" = 80.0.0'))
    with pytest.raises(model.ModelError, match="unreadable"):
        model.read(path)

    path.write_text(text.replace('"3" = 80.000000', '"3" = "fast"'))
    with pytest.raises(model.ModelError, match="not a number"):
        model.read(path)

    path.write_text(text.replace('"3" = 80.000000\n', ""))
    with pytest.raises(model.ModelError, match="no cell"):
        model.read(path)

    path.write_text(text[: text.index("[offset]")])
    with pytest.raises(model.ModelError, match=r"no table \[offset\]"):
        model.read(path)


def test_garbled_jitter_table_fails(tmp_path):
    path = tmp_path / "parameters.toml"
    model.write(with_jitter(model.ideal(LSB, "tt"), tm=0.5e-12), path)
    text = path.read_text()

    path.write_text(text.replace("tm = 0.500000\n", ""))
    with pytest.raises(model.ModelError, match=r"\[jitter\] has no tm"):
        model.read(path)

    path.write_text(text.replace("tm = 0.500000", "tm = -0.500000"))
    with pytest.raises(model.ModelError, match="below zero"):
        model.read(path)

    path.write_text(text.replace("tm = 0.500000", 'tm = "quiet"'))
    with pytest.raises(model.ModelError, match="not a number"):
        model.read(path)
