# ------------------------------------------------------------------------------
# test_results.py    results table from bench logs
# ------------------------------------------------------------------------------

import dataclasses
import shutil
from pathlib import Path

import pytest

from mtb import results
from mtb.results import ResultError

ROOT = Path(__file__).parent.parent
RUN = ROOT / "tests" / "cases" / "run_small"
CONFIGURATIONS = [RUN / "muntimebalance.toml", RUN / "mtb_dline.toml"]


def run_rows():
    return [row for path in CONFIGURATIONS for row in results.load_rows(path, ROOT)]


def spec_folders(build):
    return {name: build / "signoff" / name / "spec" for name in ("muntimebalance", "mtb_dline")}


def cells_by_row(build):
    return {cells[0].split()[0]: cells for cells in results.table_rows(run_rows(), spec_folders(build), "0123abc")}


@pytest.fixture
def build(tmp_path):
    return Path(shutil.copytree(RUN / "ci_output", tmp_path / "build"))


# ------------------------------------------------------------------------------
# figures in a log
# ------------------------------------------------------------------------------

def test_figures_in_order(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("lsb_ps = 20.2963\nterr_lsb = -0.5\ntransitions (ps): -16 -324.91\nterr_lsb = 0.25\n"
                   "terr_lsb_other = 9\n")
    assert results.read_figures(log, "lsb_ps") == [20.2963]
    assert results.read_figures(log, "terr_lsb") == [-0.5, 0.25]


def test_ngspice_measure_line(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("line_s              =  3.658770e-10 targ=  6.078943e-10\nlsb_ps              =  2.02584e+01\n")
    assert results.read_figures(log, "lsb_ps") == [pytest.approx(20.2584)]


@pytest.mark.parametrize("text, message", [
    ("lsb_ps = 20.3 ps_typo\nlsb_ps = abc\n", "not a number"),
    ("lsb_ps = nan\n", "nan"),
    ("lsb = 20.3\nlsb_ps is printed below\n", "no line"),
    ("", "no line"),
])
def test_garbled_or_missing_figure_fails(tmp_path, text, message):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(ResultError, match=message):
        results.read_figures(log, "lsb_ps")


def test_missing_log_fails(tmp_path):
    with pytest.raises(ResultError, match="no such log"):
        results.read_figures(tmp_path / "command.log", "lsb_ps")


# ------------------------------------------------------------------------------
# margins and statistics
# ------------------------------------------------------------------------------

def test_margin_to_the_nearer_limit():
    assert results.margin(20.0, 14, 32) == pytest.approx(6.0)
    assert results.margin(30.0, 14, 32) == pytest.approx(2.0)
    assert results.margin(-0.7, -0.8, 0.8) == pytest.approx(0.1)
    assert results.margin(0.9, None, 0.4) == pytest.approx(-0.5)
    assert results.margin(-0.2, 0, None) == pytest.approx(-0.2)


@pytest.mark.parametrize("found", [
    {"tt": [0.1, -0.6], "ff_cold": [0.5]},
    {"ff_cold": [0.5], "tt": [-0.6, 0.1]},
])
def test_worst_in_either_order(found):
    assert results.worst(found, -0.8, 0.8) == ("tt", -0.6, pytest.approx(0.2))


def test_sigma_of_samples():
    # about the mean with n - 1: 0.2, where the population form gives 0.163
    assert results.statistic("sigma", [0.1, -0.1, 0.3]) == pytest.approx(0.2)
    with pytest.raises(ResultError):
        results.statistic("sigma", [0.1])
    with pytest.raises(ResultError, match="not handled"):
        results.statistic("3sigma", [0.1, 0.2])


def test_numbers_and_limits():
    rows = {row.name: row for row in run_rows()}
    assert results.limit_text(rows["lsb"]) == "14 to 32 ps"
    assert results.limit_text(rows["flow_setup"]) == "at least 0 ns"
    assert results.limit_text(rows["flow_violations"]) == "at most 0"
    assert results.number(0.0691925, "LSB", signed=True) == "+0.069"
    assert results.number(-1.0, "LSB", signed=True) == "-1"
    assert results.number(20.0, "ps") == "20.00"


# ------------------------------------------------------------------------------
# rows of the configurations
# ------------------------------------------------------------------------------

def test_project_configuration_rows():
    rows = {row.name: row for path in ("signoff/muntimebalance.toml", "signoff/mtb_dline.toml")
            for row in results.load_rows(ROOT / path, ROOT)}
    for name in ("lsb", "terr_typ", "terr", "offset_sigma", "metastability", "inl", "dnl", "energy",
                 "model_agreement", "function_typ", "function", "logic_bench", "logic_reset", "flow_setup",
                 "flow_hold", "flow_violations", "dnl_stretch", "jitter", "function_adjacent",
                 "decision_placement", "cell_path_sigma", "line16_lsb"):
        assert name in rows
    assert (rows["lsb"].minimum, rows["lsb"].maximum, rows["lsb"].corners) == (14, 32, results.CORNERS)
    assert rows["offset_sigma"].corners == ("tt",)
    assert rows["dnl"].bench == "model" and rows["dnl"].figure == "dnl_lsb"
    assert rows["line16_lsb"].log == "run.log" and rows["line16_lsb"].configuration == "mtb_dline"
    assert rows["cell_path_sigma"].project and rows["cell_path_sigma"].stretch
    assert not rows["inl"].project and rows["jitter"].stretch
    assert rows["logic_bench"].no_corners


# ------------------------------------------------------------------------------
# whole table
# ------------------------------------------------------------------------------

def test_known_table(build):
    cells = cells_by_row(build)
    assert cells["lsb"][2:7] == ["20.00", "29.00", "31.00", "15.50", "1.00 ps at ss_cold"]
    assert cells["terr"][6] == "0.200 LSB at ss_cold"
    assert cells["offset_sigma"][2:7] == ["0.200, sigma of 3", "n/a", "n/a", "n/a", "0.200 LSB"]
    assert cells["inl"][5] == "-0.200 to +0.600"
    assert cells["dnl_stretch"][6] == "-0.050 LSB at ss_hot"
    assert cells["cell_path_sigma"][6] == "-0.200 LSB"
    assert cells["line16_lsb"][3] == "n/a" and cells["line16_lsb"][6] == "0.73 ps at ff_cold"
    assert cells["flow_setup"][2] == "0.500"
    assert cells["model_agreement"][8] == "model against extracted array"
    assert all(cell.strip() for line in cells.values() for cell in line)


def test_worst_corner_moves(build):
    log = build / "signoff/muntimebalance/spec/converter/ff_cold/command.log"
    log.write_text(log.read_text().replace("lsb_ps = 15.5", "lsb_ps = 14.5"))
    assert cells_by_row(build)["lsb"][6] == "0.50 ps at ff_cold"


def test_values_in_reverse_order(build):
    log = build / "signoff/muntimebalance/spec/converter/ss_cold/command.log"
    lines = log.read_text().splitlines()
    terr = [line for line in lines if line.startswith("terr_lsb")]
    log.write_text("\n".join([line for line in lines if not line.startswith("terr_lsb")] + terr[::-1]) + "\n")
    assert cells_by_row(build)["terr"][4:7] == ["-0.600 to +0.100", "+0.050", "0.200 LSB at ss_cold"]


def test_missing_bench_names_every_row(build):
    shutil.rmtree(build / "signoff/muntimebalance/spec/flow")
    with pytest.raises(ResultError) as caught:
        cells_by_row(build)
    for name in ("flow_setup", "flow_hold", "flow_violations"):
        assert f"row {name}" in str(caught.value)


def test_missing_figure_fails(build):
    log = build / "signoff/muntimebalance/spec/converter/tt/command.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines()
                             if not line.startswith("carry_model_error_lsb")) + "\n")
    with pytest.raises(ResultError, match="carry_model_error_lsb"):
        cells_by_row(build)


def test_missing_sample_fails(build):
    shutil.rmtree(build / "signoff/muntimebalance/spec/offset/tt_sample_2")
    with pytest.raises(ResultError, match="tt_sample_2"):
        cells_by_row(build)


def test_rendered_table(build):
    text = results.render(results.table_rows(run_rows(), spec_folders(build), "0123abc"), "0123abc")
    first = text.splitlines()[0]
    assert first.startswith("..") and "generated by" in first and "0123abc" in first
    assert "   * - lsb\n     - 14 to 32 ps\n     - 20.00\n" in text
    assert not any(line.strip() == "-" for line in text.splitlines())


def test_corner_without_a_column_fails(build):
    rows = [dataclasses.replace(row, corners=("tt", "ff_hot")) if row.name == "lsb" else row for row in run_rows()]
    with pytest.raises(ResultError, match="ff_hot"):
        results.table_rows(rows, spec_folders(build), "0123abc")


# ------------------------------------------------------------------------------
# mismatch samples
# ------------------------------------------------------------------------------

def test_sample_figures_known_answer(build):
    folder = build / "signoff/muntimebalance/spec/cellmismatch"
    assert results.sample_corners(folder, results.CORNERS) == ["tt", "ss_cold"]
    assert results.sample_figures(folder, "tt", 3, "path_lsb") == [[0.3], [-0.3], [0.0]]
    assert results.sample_figures(folder, "tt", 3, "lock_width_lsb") == [[1.5, 0.6], [0.5, 1.4], [1.0, 1.0]]
    assert results.sample_figures(folder, "ss_cold", 3, "line16_lsb") is None


def test_sample_figure_in_some_samples_only_fails(build):
    folder = build / "signoff/muntimebalance/spec/cellmismatch"
    log = folder / "tt_sample_2" / "command.log"
    log.write_text(log.read_text().replace("line4_lsb = 3.9\n", ""))
    with pytest.raises(ResultError, match=r"printed \[1, 0, 1\] times"):
        results.sample_figures(folder, "tt", 3, "line4_lsb")
    log.write_text(log.read_text().replace("line2_lsb = 1.9", "line2_lsb = x1.9"))
    with pytest.raises(ResultError, match="not a number"):
        results.sample_figures(folder, "tt", 3, "line2_lsb")
    with pytest.raises(ResultError, match="no such log"):
        results.sample_figures(folder, "tt", 4, "path_lsb")
