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


@pytest.mark.parametrize("where, label", [
    ("tt", ("tt", None, None)),
    ("tt temp=-40", ("tt", -40.0, None)),            # values.csv, as signoff writes a row's `at` point
    ("tt_temp_-40", ("tt", -40.0, None)),            # its run folder
    ("ss_hot temp=27.5", ("ss_hot", 27.5, None)),
    ("ff_cold temp=125 sample 3", ("ff_cold", 125.0, 3)),
    ("ff_cold_temp_125_sample_3", ("ff_cold", 125.0, 3)),
    ("ss_hot sample 12", ("ss_hot", None, 12)),
    ("ss_hot_sample_12", ("ss_hot", None, 12)),
])
def test_where_label_reads_signoffs_places(where, label):
    assert rf.where_label(where) == label


@pytest.mark.parametrize("where", ["typical", "tt temp=hot", "tt temp -40", "tt_temp=-40", "tt temp=-40_sample_3",
                                   "tt vdd=1.7", "tt, mean of 30 samples", "ss_hot temp="])
def test_where_label_fails_on_any_other_place(where):
    with pytest.raises(rf.RunError, match="unknown place"):
        rf.where_label(where)


def test_place_text_and_run_folder():
    assert rf.place_text("ss_hot") == "ss_hot"
    assert rf.place_text("ss_hot", None, 4) == "ss_hot sample 4"
    assert rf.place_text("ss_hot", 27.0) == "ss_hot, 27 C"
    assert rf.place_text("ss_hot", -40.0, 4) == "ss_hot, -40 C, sample 4"
    runs = {"tt": {}, "tt_temp_-40": {}, "tt_temp_27.0": {}, "ss_hot_temp_-40": {}}
    assert rf.run_folder(runs, "tt", -40.0) == "tt_temp_-40"
    assert rf.run_folder(runs, "tt", 27.0) == "tt_temp_27.0"
    assert rf.run_folder(runs, "tt") == "tt"
    with pytest.raises(rf.RunError, match="no run at ss_hot, 125 C"):
        rf.run_folder(runs, "ss_hot", 125.0)


def test_logs_and_voided_runs_at_temperature_points():
    spec = RUN / "signoff" / "athalf" / "spec"
    logs = rf.read_logs(spec)
    assert sorted(w for w in logs["model"] if "_temp_" in w) == sorted(
        f"{c}_temp_{t}" for c in ("tt", "ss_hot", "ff_cold") for t in (-40, 27, 125))
    assert logs["model"]["ss_hot_temp_125"]["bandwidth_mhz"] == 3.5041
    assert logs["model"]["ss_hot_temp_-40"] == {}
    assert rf.read_voided(spec) == {"model": {"ss_hot_temp_-40": (
        "Error: bench model: BlockParamError: pok's levels on the lag (fb late) side do not fall "
        "from high to low within 2 readings: high to 93 ps, low from 105 ps")}}
    values = rf.read_values(spec / "values.csv")
    assert not [v for v in values if v[0] in ("bandwidth", "phase_margin")]   # one point voided


def test_a_run_that_printed_figures_before_its_error_is_voided(tmp_path):
    folder = tmp_path / "spec" / "model" / "ss_hot_temp_27"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("# model bench\nr_kohm = 12.769\nError: bench model: NgspiceError: x\n")
    (tmp_path / "spec" / "model" / "tt_temp_27").mkdir()
    (tmp_path / "spec" / "model" / "tt_temp_27" / "command.log").write_text("r_kohm = 11.3\n")
    assert rf.read_logs(tmp_path / "spec")["model"] == {"ss_hot_temp_27": {"r_kohm": 12.769},
                                                       "tt_temp_27": {"r_kohm": 11.3}}
    assert rf.read_voided(tmp_path / "spec") == {"model": {"ss_hot_temp_27": "Error: bench model: NgspiceError: x"}}
    assert rf.void_line("a = 1\n  Error: indented, not the bench's line\n") is None


def test_samples_at_temperature_points_fail():
    with pytest.raises(rf.RunError, match="temperature points"):
        rf.samples([("duty", "tt temp=-40 sample 1", 0.4, "%")], "duty")
    assert rf.samples([("duty", "tt temp=-40", 0.4, "%")], "duty") is None


# Rows judged at temperature points. The figures are typed in from the model bench's nine points
# in the clean-clone CI run at ebf2c75 (the datasheet's table "Row 3 at each temperature (model
# bench)"; the least phase margin to two places as signoff/pending gives it).
AT_BW = {"name": "bandwidth", "figure": "model.bandwidth_mhz", "min": 3, "max": 6, "unit": "MHz",
         "at": {"temp": [-40, 27, 125]}}
AT_PM = {"name": "phase_margin", "figure": "model.phase_margin_deg", "min": 55, "unit": "deg",
         "at": {"temp": [-40, 27, 125]}}
ROW3 = {  # (bandwidth MHz, phase margin deg, band, vctrl V, Kvco MHz/V); None: the run voided
    ("tt", -40): (4.91, 60.8, 8, 0.897, 190.9), ("tt", 27): (4.67, 59.9, 7, 0.818, 183.1),
    ("tt", 125): (4.79, 59.5, 6, 0.768, 186.0), ("ss_hot", -40): None,
    ("ss_hot", 27): (2.77, 63.4, 6, 0.923, 111.7), ("ss_hot", 125): (3.50, 62.6, 5, 0.786, 140.3),
    ("ff_cold", -40): (5.70, 57.2, 9, 0.883, 217.2), ("ff_cold", 27): (5.57, 57.0, 8, 0.852, 211.1),
    ("ff_cold", 125): (5.76, 56.75, 7, 0.827, 215.1)}
VOID = "Error: bench model: BlockParamError: pok's levels do not fall within 2 readings"


def row3_run(points=ROW3):
    """(logs, voided) of the model bench at POINTS, keyed by signoff's run folders."""
    logs, voided = {"model": {}}, {"model": {}}
    for (corner, temp), fig in points.items():
        where = f"{corner}_temp_{temp}"
        if fig is None:
            logs["model"][where] = {}
            voided["model"][where] = VOID
            continue
        bw, pm, band, vctrl, kvco = fig
        logs["model"][where] = {"bandwidth_mhz": bw, "phase_margin_deg": pm, "op_band": band,
                                "op_vctrl_v": vctrl, "op_kvco_mhz_per_v": kvco}
    return logs, voided


def test_points_known_answer_in_both_orders():
    for points in (ROW3, dict(reversed(list(ROW3.items())))):
        logs, voided = row3_run(points)
        bw = rf.point_figures(logs, voided, AT_BW)
        assert bw[:4] == [("tt", -40.0, 4.91), ("tt", 27.0, 4.67), ("tt", 125.0, 4.79), ("ss_hot", -40.0, None)]
        assert rf.points_text(AT_BW, bw) == (
            "missed: 2.77 MHz at slow transistors, 1.71 V, 27 °C, against at least 3; met at the other "
            "seven points that gave figures; no figure at slow transistors, 1.71 V, -40 °C")
        assert rf.points_text(AT_PM, rf.point_figures(logs, voided, AT_PM)) == (
            "met at the eight points that gave figures (least 56.75 deg at fast transistors, 1.89 V, "
            "125 °C); no figure at slow transistors, 1.71 V, -40 °C")
        # the points' order is the row's, whatever the logs' order
        assert [p[:2] for p in rf.point_figures(logs, voided, AT_PM)] == rf.row_points(AT_PM)


def test_points_text_picks_the_side_crossed_and_the_nearest_limit():
    high = [("tt", 27.0, 6.5), ("ff_cold", -40.0, 2.5), ("ss_hot", 125.0, 5.9)]
    for points in (high, high[::-1]):
        words = rf.points_text(AT_BW, points)
        assert "6.50 MHz at typical transistors, 1.8 V, 27 °C, against at most 6" in words
        assert "2.50 MHz at fast transistors, 1.89 V, -40 °C, against at least 3" in words
        assert "met at the one other point that gave a figure" in words and "no figure" not in words
    inside = [("tt", 27.0, 3.4), ("ss_hot", 27.0, 5.8), ("ff_cold", 27.0, 4.0)]
    for points in (inside, inside[::-1]):   # 5.8 is 0.2 from 6, nearer than 3.4 is to 3
        assert rf.points_text(AT_BW, points) == (
            "met at the three points that gave figures (nearest a limit 5.80 MHz at slow transistors, "
            "1.71 V, 27 °C)")
    assert rf.points_text(AT_PM, [("tt", 27.0, None)]) == "no figure at typical transistors, 1.8 V, 27 °C"
    with pytest.raises(rf.RunError, match="no limit"):
        rf.points_text({"name": "range", "unit": "%"}, [("tt", 27.0, 1.0)])


def test_points_fail_on_a_missing_log_figure_or_temperature():
    logs, voided = row3_run()
    del logs["model"]["ff_cold_temp_27"]
    with pytest.raises(rf.RunError, match="no run at ff_cold, 27 C left a command.log"):
        rf.point_figures(logs, voided, AT_BW)
    logs, voided = row3_run()
    del logs["model"]["tt_temp_125"]["phase_margin_deg"]
    with pytest.raises(rf.RunError, match="tt_temp_125 printed no phase_margin_deg"):
        rf.point_figures(logs, voided, AT_PM)
    with pytest.raises(rf.RunError, match="no at.temp"):
        rf.row_points({"name": "bandwidth", "figure": "model.bandwidth_mhz"})
    with pytest.raises(rf.RunError, match="unknown corner"):
        rf.point_place("sf_hot", 27.0)
    assert rf.point_place("ss_hot", 27.0) == "slow transistors, 1.71 V, 27 °C"
    assert rf.row_points(dict(AT_BW, corners=["ff_cold"], at={"temp": 27})) == [("ff_cold", 27.0)]
