import pytest

from athalf import readme


def test_fill_puts_each_table_between_its_own_markers():
    a0, a1 = readme.markers("athalf")
    d0, d1 = readme.markers("athalf_dcc")
    text = f"top\n{a0}\nold a\n{a1}\nmiddle\n{d0}\nold d\n{d1}\nend\n"
    text = readme.fill(text, "athalf", "| A |", "run A")
    text = readme.fill(text, "athalf_dcc", "| D |", "run D")
    assert "old a" not in text and "old d" not in text
    assert text.index("| A |") < text.index("middle") < text.index("| D |")
    assert "From run A." in text and "From run D." in text
    assert text.startswith("top\n") and text.endswith("end\n")


def test_fill_fails_without_the_markers():
    a0, _ = readme.markers("athalf")
    with pytest.raises(ValueError):
        readme.fill(f"{a0}\nno end marker\n", "athalf", "| A |", "run")
    with pytest.raises(ValueError):
        readme.fill("nothing here\n", "athalf_dcc", "| D |", "run")


# The README's blocks on the synthetic run of tests/cases/datasheet/run (make_run.py there).
from pathlib import Path
import shutil

from athalf import runfacts

CASES = Path(__file__).parent / "cases" / "datasheet"
RUN = CASES / "run"
PENDING = CASES / "pending"


CROSSED = CASES / "doc" / "dcc-corners.md"


def test_write_fills_every_block_from_the_run_and_names_its_commit():
    text = readme.write(readme.README.read_text(), RUN, PENDING, CROSSED)
    assert "Not generated yet" not in text
    assert "From the clean-clone CI run (.ci/run) of commit 0123456. Each figure" in text
    assert "(synthetic, athalf) | at most 1 | 4.643" in text and "(synthetic, athalf_dcc)" in text
    corrector = text.split("<!-- readme corrector:")[1].split("<!-- end of readme corrector")[0]
    assert ("The corrector does not yet give a 50 % clock: under device mismatch its worst sample's "
            "output is 2.424 % off 50 % (ff_cold sample 3) against row 6's 1 %, 4 of the 18 samples") in corrector
    assert ("and without mismatch at slow transistors, 1.71 V, -40 °C it is 2.75 % off (failing; the "
            "crossed-corner run of the drawn corrector, outside CI: `make dcc-corners`, doc/dcc-corners.md, "
            "its run of 2026-12-20 08:00 UTC on tree abc1234, extracted layout)") in corrector
    assert "missed and listed in signoff/pending" in corrector
    # rows judged at temperature points, which signoff's table writes not measured, from their logs
    results = text.split("<!-- results athalf:")[1].split("<!-- end of results athalf")[0]
    assert "not measured" not in results.split("| Row |")[1]
    assert ("| Closed-loop bandwidth, -3 dB of the reference-to-output phase transfer (model) | at least 3, "
            "at most 6 | 6.12 | MHz | ff_cold, 125 C | 3.5041 | 6.12 | missed: 6.12 MHz at fast transistors, "
            "1.89 V, 125 °C, against at most 6; met at the other seven points that gave figures; no figure at "
            "slow transistors, 1.71 V, -40 °C |") in results
    assert "Rows `bandwidth` and `phase_margin` are judged at temperature points" in results
    opened = text.split("<!-- readme open:")[1].split("<!-- end of readme open")[0]
    assert ("row 3's bandwidth, missed at fast transistors, 1.89 V, 125 °C (6.12 MHz against at most 6), "
            "with no figure at slow transistors, 1.71 V, -40 °C (doc/failures/row3-loop-gain-follows-the-bias.md)"
            in opened)
    assert "the lock hysteresis (not built yet)" in opened and "(`circuit_lf_resistor_length`)" in opened
    assert "CI's CPU and wall bars" in opened and "not measured" not in opened
    cost = text.split("<!-- readme cost:")[1].split("<!-- end of readme cost")[0]
    assert "CI took 3116 s (51.9 minutes) of wall time and 300.6 CPU-minutes" in cost
    assert "commit 0123456" in cost and "the wall bar missed, the CPU bar missed" in cost
    assert "ended SIGNOFF OPEN for the whole IP and SIGNOFF OPEN for the drawn corrector" in cost


def crossed(value):
    return {"value": value, "process": "ss", "vdd": 1.71, "temp": -40.0, "run": "2026-12-20 08:00 UTC",
            "tree": "abc1234"}


def test_corrector_text_met_and_unlisted():
    row = {"name": "duty", "max": 1.0}
    met = [("duty", f"{c} sample {k}", 0.5 + k / 100, "%") for c in ("tt", "ss_hot") for k in (1, 2)]
    words = readme.corrector_text(met, row, "", crossed(0.8))
    assert words.startswith("The corrector holds the duty row: under device mismatch")
    assert "0.520 % off 50 % (tt sample 2)" in words
    assert "slow transistors, 1.71 V, -40 °C it is 0.8 % off (within the row;" in words
    # every sample met, the crossed corner over the limit: not a 50 % clock
    words = readme.corrector_text(met, row, "", crossed(1.2))
    assert words.startswith("The corrector does not yet give a 50 % clock: under device mismatch")
    assert "it is 1.2 % off (failing;" in words and "NOT listed" in words
    missed = met + [("duty", "ss_hot sample 3", 1.5, "%")]
    words = readme.corrector_text(missed, row, "# none\n", crossed(0.8))
    assert "1.500 % off 50 % (ss_hot sample 3)" in words and "1 of the 5 samples" in words
    assert "NOT listed" in words and "within the row" in words


def test_write_fails_without_the_record_or_a_table(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    (run / "ci-run.txt").unlink()
    with pytest.raises(runfacts.RunError, match="ci-run.txt is missing"):
        readme.write(readme.README.read_text(), run, PENDING)
    shutil.copy(RUN / "ci-run.txt", run / "ci-run.txt")
    (run / "signoff" / "athalf_dcc" / "spec" / "table.md").unlink()
    with pytest.raises(runfacts.RunError, match="table.md is missing"):
        readme.write(readme.README.read_text(), run, PENDING)
    shutil.copy(RUN / "signoff" / "athalf_dcc" / "spec" / "table.md", run / "signoff" / "athalf_dcc" / "spec")
    with pytest.raises(ValueError):
        readme.write("no markers\n", run, PENDING)


def test_main_takes_no_free_text_label():
    assert readme.main(["the run at 9c8dffc"]) == 2


def test_crossed_duty_reads_the_record_and_fails_on_a_garbled_one():
    text = CROSSED.read_text()
    facts = runfacts.crossed_duty(text)
    assert facts == {"value": 2.75, "process": "ss", "vdd": 1.71, "temp": -40.0,
                     "run": "2026-12-20 08:00 UTC", "tree": "abc1234"}
    assert runfacts.crossed_duty(text, "ff_hot")["value"] == 0.61      # another column, its own figure
    assert runfacts.crossed_place(runfacts.crossed_duty(text, "ff_hot")) == "fast transistors, 1.89 V, 125 °C"
    for bad, match in ((text.replace("| duty_error_pct | 2.75 |", "| duty_error_pct | n/a |"), "not a number"),
                       (text.replace("| duty_error_pct | 2.75 |", "| duty_error_pct | nan |"), "not a size"),
                       (text.replace("| duty_error_pct |", "| duty_err |"), "duty_error_pct"),
                       (text.replace("Run: 2026-12-20", "Ran: 2026-12-20"), "Run:"),
                       (text.replace("| ss_cold | ss | 1.71 | -40 | high / high | 109 | 0 |",
                                     "| ss_cold | ss | 1.71 | -40 | high / high | 109 | 1 |"), "exited 1"),
                       (text.replace("| ss_cold | ss |", "| ss_c | ss |"), "no corner")):
        with pytest.raises(runfacts.RunError, match=match):
            runfacts.crossed_duty(bad)


def test_the_committed_crossed_record_parses():
    facts = runfacts.crossed_duty((readme.ROOT / "doc" / "dcc-corners.md").read_text())
    assert facts["process"] == "ss" and facts["temp"] == -40 and facts["value"] > 0


# Row 3 as the model bench gave it in the clean-clone CI run at ebf2c75 (typed in:
# tests/test_runfacts.py's ROW3).
from test_runfacts import AT_BW, AT_PM, ROW3, row3_run

ROW3_ROWS = {"bandwidth": dict(AT_BW, about="Closed-loop bandwidth (model)"),
             "phase_margin": dict(AT_PM, about="Phase margin | open loop (model)")}
ROW3_PENDING = ("# typed in\nathalf:spec:duty  a\nathalf:spec:bandwidth  b\nathalf:spec:phase_margin  c\n"
                "athalf:faults:circuit_cp_trim_segment_double  d\nathalf:faults:circuit_lf_resistor_length  e\n"
                "lock_hysteresis  f\nci_wall_minutes  g\nci_cpu_minutes  h\nathalf_dcc:spec:duty  i\n")
DUTY_ROW = {"name": "duty", "max": 1.0}
DUTY_MISSED = [("duty", "ss_hot sample 5", 2.664, "%"), ("duty", "tt sample 1", 0.359, "%")]


def test_open_text_gives_row3_as_the_run_left_it():
    for points in (ROW3, dict(reversed(list(ROW3.items())))):
        logs, voided = row3_run(points)
        words = readme.open_text(ROW3_PENDING, ROW3_ROWS, logs, voided, DUTY_MISSED, DUTY_ROW, crossed(3.52))
        assert words == (
            "What is open (signoff/pending, the one list of what is not met): the duty row, in both "
            "configurations, under mismatch and, without it, at slow transistors, 1.71 V, -40 °C (the "
            "corrector paragraph above); row 3's bandwidth, missed at slow transistors, 1.71 V, 27 °C "
            "(2.77 MHz against at least 3; the cold start locks on band 6 at 0.923 V, where Kvco is 111.7 "
            "MHz/V, the least of the points that gave figures (the varactor near its flat end), against "
            "217.2 at fast transistors, 1.89 V, -40 °C), with no figure at slow transistors, 1.71 V, "
            "-40 °C (doc/failures/row3-loop-gain-follows-the-bias.md); row 3's phase margin, met wherever "
            "a point gave a figure, with no figure at slow transistors, 1.71 V, -40 °C; the planted faults "
            "that it lists as not caught (`circuit_cp_trim_segment_double`, `circuit_lf_resistor_length`); "
            "the lock hysteresis (not built yet); CI's wall and CPU bars (the cost above; "
            "doc/failures/ci-slower-machine.md).")


def test_open_text_duty_words_follow_the_figures_and_a_missing_record_fails(monkeypatch):
    logs, voided = row3_run()
    one = "athalf_dcc:spec:duty  i\n"
    met = [("duty", "tt sample 1", 0.4, "%")]
    assert "the duty row, in the drawn corrector's configuration, without mismatch at slow" in readme.open_text(
        one, ROW3_ROWS, logs, voided, met, DUTY_ROW, crossed(3.52))
    assert "the duty row, in the drawn corrector's configuration, under mismatch (the" in readme.open_text(
        one, ROW3_ROWS, logs, voided, DUTY_MISSED, DUTY_ROW, crossed(0.8))
    assert readme.open_text("# none\n", ROW3_ROWS, logs, voided, met, DUTY_ROW, crossed(0.8)) == (
        "Nothing is open: signoff/pending lists nothing.")
    monkeypatch.setitem(readme.OPEN_RECORDS, "ci", "doc/failures/no-such-record.md")
    with pytest.raises(runfacts.RunError, match="no-such-record.md"):
        readme.open_text("ci_cpu_minutes  h\n", ROW3_ROWS, logs, voided, met, DUTY_ROW, crossed(0.8))


TABLE = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
         "| Closed-loop bandwidth (model) | at least 3, at most 6 |  | MHz |  |  |  | not measured |\n"
         "| Phase margin \\| open loop (model) | at least 55 |  | deg |  |  |  | not measured |\n")


def test_table_with_points_completes_what_signoff_wrote_not_measured():
    logs, voided = row3_run()
    table, done = readme.table_with_points(TABLE, ROW3_ROWS, logs, voided)
    assert done == ["bandwidth", "phase_margin"]
    lines = table.splitlines()
    assert lines[2] == ("| Closed-loop bandwidth (model) | at least 3, at most 6 | 2.77 | MHz | ss_hot, 27 C | 2.77 "
                        "| 5.76 | missed: 2.77 MHz at slow transistors, 1.71 V, 27 °C, against at least 3; met at "
                        "the other seven points that gave figures; no figure at slow transistors, 1.71 V, -40 °C |")
    assert lines[3].startswith("| Phase margin \\| open loop (model) | at least 55 | 56.75 | deg | ff_cold, 125 C | "
                               "56.75 | 63.4 | met at the eight points")
    # a row that signoff gave a figure is left as it wrote it
    given = TABLE.replace("|  | MHz |  |  |  | not measured |", "| 4.2 | MHz | tt | 4.2 | 4.2 | met on the schematic |")
    table, done = readme.table_with_points(given, ROW3_ROWS, logs, voided)
    assert done == ["phase_margin"] and "| 4.2 | MHz | tt | 4.2 | 4.2 | met on the schematic |" in table
    with pytest.raises(runfacts.RunError, match="0 lines of row bandwidth"):
        readme.table_with_points(TABLE.replace("Closed-loop", "Open-loop"), ROW3_ROWS, logs, voided)
    with pytest.raises(runfacts.RunError, match="7 cells"):
        readme.table_with_points(TABLE.replace(" MHz |  |", " MHz |"), ROW3_ROWS, logs, voided)
    del logs["model"]["tt_temp_27"]
    with pytest.raises(runfacts.RunError, match="tt, 27 C"):
        readme.table_with_points(TABLE, ROW3_ROWS, logs, voided)
