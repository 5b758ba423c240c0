"""athalf.dutyseeds: the duty row's summary over many seeds, on known-answer logs
(tests/cases/dutyseeds: made-up figures with known statistics, not runs)."""
import shutil
from pathlib import Path

import pytest

from athalf import dutyseeds as ds

CASES = Path(__file__).parent / "cases" / "dutyseeds"


def test_known_statistics_and_the_worst_in_either_place():
    found = ds.read(CASES, corners=("tt", "ss_hot"), samples=3)
    tt, hot = ds.stats(*found["tt"]), ds.stats(*found["ss_hot"])
    assert (tt["worst_pct"], tt["worst_sample"]) == (1.25, 2)          # the worst in the middle
    assert (hot["worst_pct"], hot["worst_sample"]) == (2.0, 1)         # ... and first
    assert (tt["over_limit"], tt["over_stretch"]) == (1, 2)
    assert (hot["over_limit"], hot["over_stretch"]) == (1, 2)
    assert tt["mean_50_pct"] == pytest.approx(-0.116667, abs=1e-6)   # signed: 48.75 counts below
    assert tt["sigma_50_pct"] == pytest.approx(0.992892, abs=1e-6)    # n - 1
    text = ds.document({"tt": tt}, "cmd")
    assert "| tt | 3 | 0 | 1.250 | 2 | 1 | 2 | -0.117 | 0.993 |" in text and "generated" in text
    assert "None." in text


def test_a_void_sample_counts_as_failed_over_both_limits_and_is_listed(tmp_path):
    folder = tmp_path / "runs"
    shutil.copytree(CASES, folder)
    log = folder / "spec" / "dcc" / "tt_sample_1" / "command.log"
    log.write_text("# phase: corrected point 60 % done\nError: bench dcc: WaveError: a crash\n")
    doc = tmp_path / "d.md"
    table, failures = ds.summary(folder, "a known-answer case", samples=3, doc=doc, corners=("tt", "ss_hot"))
    tt = table["tt"]
    assert tt["failed"] == [1] and tt["samples"] == 3
    assert (tt["over_limit"], tt["over_stretch"]) == (2, 3)             # 1.25, 0.70 and the failed one
    assert failures["tt"] == [(1, "Error: bench dcc: WaveError: a crash")] and failures["ss_hot"] == []
    text = doc.read_text()
    assert "- tt sample 1: Error: bench dcc: WaveError: a crash" in text
    assert "| tt | 3 | 1 | 1.250 | 2 | 2 | 3 |" in text and "| ss_hot | 3 | 0 | 2.000 | 1 |" in text


def test_a_missing_sample_or_a_garbled_figure_fails(tmp_path):
    with pytest.raises(ds.DutySeedsError, match="missing"):
        ds.read(CASES, corners=("tt",), samples=4)
    folder = tmp_path / "runs"
    shutil.copytree(CASES, folder)
    log = folder / "spec" / "dcc" / "tt_sample_3" / "command.log"
    text = log.read_text()
    log.write_text(text.replace("duty_error_pct = 0.700", "duty_error_pct = nan"))
    with pytest.raises(ds.DutySeedsError, match="no number"):
        ds.read(folder, corners=("tt",), samples=3)
    log.write_text(text.replace("duty_error_pct = 0.700\n", ""))
    with pytest.raises(ds.DutySeedsError, match="0 lines"):
        ds.read(folder, corners=("tt",), samples=3)


def test_fewer_than_two_measured_samples_give_no_sigma():
    with pytest.raises(ds.DutySeedsError, match="sigma"):
        ds.stats([(1, 0.5, 0.5)], [(2, "Error: x")])


def test_the_runs_tree_is_named_and_a_missing_or_garbled_record_fails(tmp_path):
    folder = tmp_path / "runs"
    shutil.copytree(CASES, folder)
    doc = tmp_path / "d.md"
    ds.summary(folder, "a known-answer case", samples=3, doc=doc, corners=("tt", "ss_hot"))
    assert "`a known-answer case` on tree abc1234 (" in doc.read_text()
    (folder / "tree.txt").write_text("not a tree\n")
    with pytest.raises(ds.DutySeedsError, match="holds no tree"):
        ds.summary(folder, "a known-answer case", samples=3, doc=doc, corners=("tt", "ss_hot"))
    (folder / "tree.txt").unlink()
    with pytest.raises(ds.DutySeedsError, match="missing"):
        ds.summary(folder, "a known-answer case", samples=3, doc=doc, corners=("tt", "ss_hot"))


def test_sigma_interval_known_answer_and_three_sigma():
    # 30 values: the chi-square quantiles of 29 degrees of freedom at 0.05 / 0.95 are 17.708
    # and 42.557, so a sigma of 1 has the interval sqrt(29/42.557) to sqrt(29/17.708)
    low, high = ds.sigma_interval(1.0, 30)
    assert abs(low - 0.8255) < 1e-3 and abs(high - 1.2797) < 1e-3
    low2, high2 = ds.sigma_interval(2.0, 30)
    assert abs(low2 - 2 * low) < 1e-12 and abs(high2 - 2 * high) < 1e-12
    s = ds.stats([(1, 1.2, -1.0), (2, 0.4, 0.0), (3, 2.0, 1.0)])
    assert abs(s["sigma_50_pct"] - 1.0) < 1e-12 and abs(s["three_sigma_pct"] - 3.0) < 1e-12
    s = ds.stats([(1, 1.2, 0.5), (2, 0.4, 1.5), (3, 2.0, 2.5)])
    assert abs(s["three_sigma_pct"] - 4.5) < 1e-12          # |mean| 1.5 + 3 x 1
    s = ds.stats([(1, 1.2, -0.5), (2, 0.4, -1.5), (3, 2.0, -2.5)])
    assert abs(s["three_sigma_pct"] - 4.5) < 1e-12          # the mean's sign does not matter
    with pytest.raises(ds.DutySeedsError):
        ds.sigma_interval(float("nan"), 30)
