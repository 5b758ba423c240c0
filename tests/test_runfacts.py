"""The run's record and shared readers for the documents (athalf/runfacts.py)."""
import re
from pathlib import Path

import pytest

from athalf import runfacts as rf
from athalf.corners import ROOT

RUN = Path(__file__).parent / "cases" / "datasheet" / "run"
GOOD = ("commit = 0123456789abcdef0123456789abcdef01234567\ntracked_changes = 0\ncores = 8\n"
        "wall_s = 3116\ncpu_minutes = 300.6\nexit_status = 0\n")


def record(tmp_path, text):
    (tmp_path / "ci-run.txt").write_text(text)
    return rf.read_record(tmp_path)


def test_record_known_answer_and_label():
    got = rf.read_record(RUN)
    assert got["commit"] == "0123456789abcdef0123456789abcdef01234567"
    assert (got["wall_s"], got["cpu_minutes"], got["cores"], got["exit_status"]) == (3116, 300.6, 8, 0)
    assert rf.run_label(got) == "the clean-clone CI run (.ci/run) of commit 0123456"


@pytest.mark.parametrize("text, words", [
    (GOOD.replace("0123456789abcdef0123456789abcdef01234567", "unknown"), "40 hex"),
    (GOOD.replace("0123456789abcdef0123456789abcdef01234567", "0123456"), "40 hex"),
    (GOOD.replace("tracked_changes = 0", "tracked_changes = 2"), "2 tracked files"),
    (GOOD.replace("tracked_changes = 0", "tracked_changes = unknown"), "not a number"),
    (GOOD.replace("cpu_minutes = 300.6\n", ""), "lacks cpu_minutes"),
    ("".join(GOOD.splitlines(True)[:2]), "lacks cores, wall_s"),      # CI stopped before its end
    (GOOD + "wall_s = 3\n", "garbled"),                                # a key twice
    (GOOD + "wall time 3116 s\n", "garbled"),
    (GOOD.replace("wall_s = 3116", "wall_s = 0"), "positive"),
])
def test_a_garbled_or_incomplete_record_fails(tmp_path, text, words):
    with pytest.raises(rf.RunError, match=words):
        record(tmp_path, text)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(rf.RunError, match="missing"):
        rf.read_record(tmp_path)


def test_verdict_reads_the_last_line_and_fails_on_anything_else(tmp_path):
    assert rf.verdict(RUN, "athalf") == "SIGNOFF OPEN"
    (tmp_path / "ci-athalf.log").write_text("SIGNOFF PASS\nSIGNOFF FAIL: 2 rows\n\n")
    assert rf.verdict(tmp_path, "athalf") == "SIGNOFF FAIL"
    (tmp_path / "ci-athalf.log").write_text("SIGNOFF PASS\nTraceback (most recent call last)\n")
    with pytest.raises(rf.RunError, match="not signoff's verdict"):
        rf.verdict(tmp_path, "athalf")
    with pytest.raises(rf.RunError, match="missing"):
        rf.verdict(tmp_path, "athalf_dcc")


def test_cost_text_each_bar_met_or_missed():
    base = rf.read_record(RUN)
    words = rf.cost_text(base)
    assert "3116 s (51.9 minutes)" in words and "300.6 CPU-minutes" in words and "on 8 cores" in words
    assert "the wall bar missed, the CPU bar missed" in words and "status 0" in words
    fast = dict(base, wall_s=2000, cpu_minutes=119.9)
    assert "(33.3 minutes)" in rf.cost_text(fast)
    assert "the wall bar met, the CPU bar met" in rf.cost_text(fast)
    assert "the wall bar missed, the CPU bar met" in rf.cost_text(dict(fast, wall_s=2101))
    assert "the wall bar met, the CPU bar missed" in rf.cost_text(dict(fast, cpu_minutes=120.1))


def test_bars_are_those_that_pending_names():
    """signoff/pending's comment on CI's bars names the same two bars as CI_*_BAR_MINUTES."""
    heading = [line for line in (ROOT / "signoff" / "pending").read_text().splitlines()
               if line.startswith("#") and "bars" in line]
    assert heading
    for line in heading:
        assert re.search(rf"\b{rf.CI_WALL_BAR_MINUTES} minutes of wall time", line), line
        assert re.search(rf"\b{rf.CI_CPU_BAR_MINUTES} CPU-minutes", line), line


def test_ci_run_writes_every_key_of_the_record():
    script = (ROOT / ".ci" / "run").read_text()
    for key in rf.RECORD_KEYS:
        assert f"\\n{key} = %s" in script or f"'{key} = %s" in script, key
    assert "git rev-parse HEAD 2>/dev/null) || commit=unknown" in script   # git never gates CI


def test_duty_facts_worst_in_both_orders_and_counts():
    row = {"name": "duty", "max": 1.0}
    a, b = ("duty", "tt sample 1", 1.2, "%"), ("duty", "ss_hot sample 2", 3.4, "%")
    c = ("duty", "ss_hot sample 1", 0.4, "%")
    for values in ([a, b, c], [c, b, a]):
        facts = rf.duty_facts(values, row)
        assert facts["worst"] == (3.4, "ss_hot", 2) and facts["over"] == 2 and facts["count"] == 3
    assert rf.duty_facts([("duty", "tt sample 1", 1.0, "%")], row)["over"] == 0   # at the limit is in
    words = rf.duty_text(rf.duty_facts([a, b, c], row))
    assert words.startswith("worst 3.400 % at ss_hot sample 2 against 1 %, 2 of the 3 samples over 1 %")
    assert "tt 1.200; ss_hot 0.400 / 3.400 %" in words and "seed k at every corner" in words


def test_duty_facts_fails_without_samples_or_with_an_empty_one():
    row = {"name": "duty", "max": 1.0}
    with pytest.raises(rf.RunError, match="no mismatch sample"):
        rf.duty_facts([("duty", "tt", 0.3, "%")], row)
    with pytest.raises(rf.RunError, match="no figure"):
        rf.duty_facts([("duty", "tt sample 1", None, "%")], row)


def test_the_synthetic_run_is_its_generators_output(tmp_path):
    """tests/cases/datasheet/run is what make_run.py writes (no hand edit in between)."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("make_run", RUN.parent / "make_run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.RUN = tmp_path / "run"
    module.main()
    made = sorted(p.relative_to(tmp_path / "run") for p in (tmp_path / "run").rglob("*") if p.is_file())
    kept = sorted(p.relative_to(RUN) for p in RUN.rglob("*") if p.is_file())
    assert made == kept
    for rel in made:
        assert (tmp_path / "run" / rel).read_text() == (RUN / rel).read_text(), rel
