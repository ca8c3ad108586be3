# ------------------------------------------------------------------------------
# test_linearity_table.py    record of the long linearity run
# ------------------------------------------------------------------------------

import pytest

from benches import linearity_table
from mtb import model

LSB = 20e-12


def write_record(folder, corner, transistors, predicted):
    path = folder / "run" / "spec" / "linearity" / corner
    path.mkdir(parents=True)
    lines = ["k,transistors_ps,model_ps,difference_lsb"]
    for k in model.TRANSITIONS:
        measured = transistors.get(k, float("nan"))
        lines.append(f"{k},{measured * 1e12:.4f},{predicted[k] * 1e12:.4f},0")
    (path / "linearity.csv").write_text("\n".join(lines) + "\n")


def ideal_times():
    return {k: k * LSB for k in model.TRANSITIONS}


def test_known_record(tmp_path):
    # transistors: code 0 is 0.3 LSB narrow; the model is ideal
    transistors = ideal_times()
    transistors[1] = 0.7 * LSB
    for corner in linearity_table.CORNERS:
        write_record(tmp_path, corner, transistors, ideal_times())
    text, results = linearity_table.table(tmp_path, "abc1234 2026-12-21")
    assert "commit abc1234" in text
    assert results["tt"]["located"] == 63
    assert results["tt"]["dnl"] == pytest.approx((-0.3, 0.3))
    assert results["tt"]["error"] == pytest.approx((0.0, 0.3))
    assert results["tt"]["model_dnl"] == pytest.approx((0.0, 0.0), abs=1e-9)


def test_missing_transitions_are_listed(tmp_path):
    transistors = ideal_times()
    del transistors[5], transistors[-7]
    for corner in linearity_table.CORNERS:
        write_record(tmp_path, corner, transistors, ideal_times())
    text, results = linearity_table.table(tmp_path, "abc1234")
    assert results["ss_cold"]["missing"] == [-7, 5]
    assert "61 of 63, not [-7, 5]" in text
    assert "have no DNL" in text
    # codes -8, -7, 4 and 5 have no width, the rest are exact
    assert sorted(set(model.TRANSITIONS[:-1]) - set(results["tt"]["dnl_codes"])) == [-8, -7, 4, 5]
    assert results["tt"]["dnl"] == pytest.approx((0.0, 0.0), abs=1e-9)


def test_missing_end_transition_leaves_no_lsb(tmp_path):
    transistors = ideal_times()
    del transistors[16]
    for corner in linearity_table.CORNERS:
        write_record(tmp_path, corner, transistors, ideal_times())
    text, results = linearity_table.table(tmp_path, "abc1234")
    assert "lsb" not in results["tt"]
    assert "not measured" in text


def test_missing_corner_fails(tmp_path):
    write_record(tmp_path, "tt", ideal_times(), ideal_times())
    with pytest.raises(linearity_table.RecordError, match="ss_cold"):
        linearity_table.table(tmp_path, "abc1234")


def test_garbled_record_fails(tmp_path):
    for corner in linearity_table.CORNERS:
        write_record(tmp_path, corner, ideal_times(), ideal_times())
    path = tmp_path / "run" / "spec" / "linearity" / "tt" / "linearity.csv"
    path.write_text(path.read_text().replace("\n3,", "\nthree,"))
    with pytest.raises(linearity_table.RecordError, match="unreadable"):
        linearity_table.table(tmp_path, "abc1234")


def test_missing_commit_fails(tmp_path, capsys):
    for corner in linearity_table.CORNERS:
        write_record(tmp_path, corner, ideal_times(), ideal_times())
    status = linearity_table.main([str(tmp_path / "out.rst"), str(tmp_path / "out.png"), str(tmp_path)])
    assert status == 1
    assert "no commit" in capsys.readouterr().err
