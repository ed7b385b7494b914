#----------------------------------------------------------------------
# test_offset_study.py   agreement and cost of offset bench forms
#----------------------------------------------------------------------

import pytest

import decks
from zinlatch import offset_study, runs


def log(offset, history, transients=13):
    return "".join("No. of Data Rows : 663\n" for _ in range(transients)) + \
        f"offset_mv = {offset}\nhistory_mv = {history}\ntransients = {transients}\n"


def folder(tmp_path, name, entries):
    root = tmp_path / name
    for run, text in entries.items():
        (root / run).mkdir(parents=True)
        (root / run / "run.log").write_text(text)
    return root


#----------------------------------------------------------------------
# Reading
#----------------------------------------------------------------------

def test_trip_points_from_offset_and_history():
    assert offset_study.trip_points(log(10.0, 0.5), "run") == (10.5, 9.5, 13)


@pytest.mark.parametrize("text, reason", [
    ("offset_mv = 1.0\n", "no offset_mv or history_mv"),
    ("offset_mv = 1.0\nhistory_mv = nan-ish\n", "not a number"),
    ("offset_mv = 1.0\noffset_mv = 2.0\nhistory_mv = 0\n", "printed twice"),
    ("note: the trip point after 0.2 V lies beyond the widest bracket of 1.6 V\noffset_mv = 1600\nhistory_mv = 0\n",
     "did not find both"),
    ("error: the offset search after 0.2 V did not end\n", "did not find both"),
])
def test_garbled_or_failed_run_is_refused(text, reason):
    with pytest.raises(offset_study.StudyError, match=reason):
        offset_study.trip_points(text, "run")


def test_samples_leave_out_the_nominal_run(tmp_path):
    root = folder(tmp_path, "runs", {"tt": log(0.3, 0.0), "tt_sample_1": log(5.0, 0.0), "tt_sample_2": log(-2.0, 0.0)})
    assert sorted(offset_study.read_runs(root, samples=True)) == ["tt_sample_1", "tt_sample_2"]
    assert len(offset_study.read_runs(root)) == 3


def test_missing_folder_or_log_is_refused(tmp_path):
    with pytest.raises(offset_study.StudyError, match="no such folder"):
        offset_study.read_runs(tmp_path / "none")
    (tmp_path / "runs" / "tt").mkdir(parents=True)
    with pytest.raises(offset_study.StudyError, match="no run.log"):
        offset_study.read_runs(tmp_path / "runs")


#----------------------------------------------------------------------
# Comparison
#----------------------------------------------------------------------

def test_compare_takes_the_largest_difference_in_both_orders(tmp_path):
    old = folder(tmp_path, "old", {"a": log(1.0, 0.0, 26), "b": log(-5.0, 0.0, 26), "c": log(3.0, 0.0, 26)})
    small_then_large = folder(tmp_path, "one", {"a": log(1.03, 0.0), "b": log(-5.2, 0.0), "c": log(3.0, 0.0)})
    large_then_small = folder(tmp_path, "two", {"a": log(1.2, 0.0), "b": log(-5.03, 0.0), "c": log(3.0, 0.0)})
    for new, worst in ((small_then_large, "b"), (large_then_small, "a")):
        found = offset_study.compare(offset_study.read_runs(old), offset_study.read_runs(new))
        assert found["first_mv"] == pytest.approx(0.2) and found["second_mv"] == pytest.approx(0.2)
        assert found["worst"] == worst and found["over"] == [worst]
        assert found["transients_old"] == 26 and found["transients_new"] == 13
        assert found["sigma_old_mv"] == pytest.approx(4.163, abs=1e-3)


def test_compare_just_within_the_agreement_lists_nothing(tmp_path):
    old = folder(tmp_path, "old", {"a": log(1.0, 0.0), "b": log(2.0, 0.0)})
    new = folder(tmp_path, "new", {"a": log(1.0995, 0.0), "b": log(2.0, 0.0)})
    found = offset_study.compare(offset_study.read_runs(old), offset_study.read_runs(new))
    assert found["over"] == []


def test_history_difference_is_half_the_spread(tmp_path):
    old = folder(tmp_path, "old", {"a": log(1.0, 0.0), "b": log(2.0, 0.0)})
    new = folder(tmp_path, "new", {"a": log(1.0, 0.06), "b": log(2.0, 0.0)})
    found = offset_study.compare(offset_study.read_runs(old), offset_study.read_runs(new))
    assert found["history_mv"] == pytest.approx(0.06)


def test_compare_of_different_samples_is_refused(tmp_path):
    old = folder(tmp_path, "old", {"a": log(1.0, 0.0), "b": log(2.0, 0.0)})
    new = folder(tmp_path, "new", {"a": log(1.0, 0.0), "c": log(2.0, 0.0)})
    with pytest.raises(offset_study.StudyError, match="different runs"):
        offset_study.compare(offset_study.read_runs(old), offset_study.read_runs(new))


#----------------------------------------------------------------------
# Forms of the committed bench
#----------------------------------------------------------------------

def test_two_period_form_moves_every_time_by_one_period():
    body = decks.bench_body("offset")
    two = offset_study.form(body, 2, fine=True)
    assert two.count(".param off_periods=2\n") == 1 and ".param off_periods=1\n" not in two
    assert offset_study.FINE in two
    assert offset_study.form(body, 1) == body


def test_bench_with_moved_timing_or_resolution_is_refused():
    body = decks.bench_body("offset")
    with pytest.raises(runs.RunError, match="timing has moved"):
        runs.offset_periods(body.replace(".param off_periods=1", ".param off_periods=3", 1), 2)
    with pytest.raises(offset_study.StudyError, match="no resolution"):
        offset_study.form(body.replace("let resolution = 0.000105", "let resolution = 0.0002"), 2, fine=True)
