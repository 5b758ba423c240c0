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
