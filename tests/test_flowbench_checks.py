"""Tests of the flow bench's readers of OpenSTA's checks (athalf/flowbench.py: check_setup's
section, the electrical violators, the warnings) on typed-in timing logs in OpenSTA's formats:
tests/cases/flow_sta_slow.log (every section empty, all counts zero) and
tests/cases/flow_sta_checks.log (every kind found, each count known). A missing section, a
garbled line or counts that disagree must fail; a count that is not zero is an Error line."""
import shutil

import pytest

from athalf import flowbench as fb
from athalf.corners import ROOT

from test_flowbench import lay_out

CASES = ROOT / "tests" / "cases"
CLEAN = (CASES / "flow_sta_slow.log").read_text()
FOUND = (CASES / "flow_sta_checks.log").read_text()

FOUND_COUNTS = {"no_input_delay": 1, "no_output_delay": 2, "unclocked_pins": 3,
                "multiple_clock_pins": 1, "unconstrained_endpoints": 4, "loops": 2,
                "generated_clocks": 1, "max_slew_violations": 3, "max_capacitance_violations": 1,
                "max_fanout_violations": 2}
FOUND_WARNINGS = ["[WARNING STA-0366] port 'nosuch' not found.",
                  "[WARNING STA-0471] no valid objects specified for -from.",
                  "Warning: clock fb50 not found."]


def test_clean_sections_count_zero():
    result = fb.parse_sta(CLEAN, "slow")
    assert result["checks"] == {kind: 0 for kind in FOUND_COUNTS}
    assert result["warnings"] == []
    assert fb.check_problems({"slow": result}) == []


def test_found_sections_known_answer():
    result = fb.parse_sta(FOUND, "slow_rcmax")
    assert result["checks"] == FOUND_COUNTS
    # check_setup's own "Warning: There ..." lines are its counts, not warnings
    assert result["warnings"] == FOUND_WARNINGS
    assert (result["setup"], result["hold"]) == (0.3011, 0.2150)


def test_each_count_and_warning_is_an_error_line():
    problems = fb.check_problems({"slow_rcmax": fb.parse_sta(FOUND, "slow_rcmax")})
    assert problems == ([f"corner slow_rcmax: {kind} = {n}" for kind, n in FOUND_COUNTS.items()]
                        + [f"corner slow_rcmax: warning: {line}" for line in FOUND_WARNINGS])


def test_one_kind_alone_counts_as_itself():
    # a log with only one kind found: the others stay zero (no kind is read as another)
    body = ("Warning: There are 2 output ports missing set_output_delay.\n  cal_fail\n  lock\n"
            "== check_setup end clean 0\n")
    log = CLEAN.replace("== check_setup end clean 1\n", body)
    checks = fb.parse_sta(log, "slow")["checks"]
    assert checks["no_output_delay"] == 2
    assert sum(checks.values()) == 2


def test_a_listed_benign_warning_is_told_but_no_error(monkeypatch):
    monkeypatch.setattr(fb, "BENIGN_WARNINGS", ((r"Warning: clock fb50 not found\.", "a test"),))
    log = CLEAN.replace("== summary\n", "== summary\nWarning: clock fb50 not found.\n"
                        "[WARNING STA-0366] port 'nosuch' not found.\n")
    result = fb.parse_sta(log, "slow")
    assert len(result["warnings"]) == 2
    assert fb.check_problems({"slow": result}) == [
        "corner slow: warning: [WARNING STA-0366] port 'nosuch' not found."]


def test_no_warning_is_benign_yet():
    assert fb.BENIGN_WARNINGS == ()


@pytest.mark.parametrize("old, new", [
    ("== check_setup begin\n", ""),                                         # no begin
    ("== check_setup end clean 1\n", ""),                                   # no end
    ("== check_setup begin\n== check_setup end clean 1\n", ""),             # no section
    ("== electrical begin\n", ""),
    ("== electrical end\n", ""),
    ("== electrical begin\n== electrical end\n", ""),
    ("electrical violations max_slew 0 max_capacitance 0 max_fanout 0\n", ""),  # no counters
    ("== check_setup end clean 1\n", "== check_setup end clean 0\n"),       # clean disagrees
    ("== check_setup end clean 1\n", "== check_setup end clean yes\n"),
    ("== check_setup end clean 1\n", "garbled\n== check_setup end clean 1\n"),
    ("== check_setup begin\n== check_setup end clean 1\n",                  # end before begin
     "== check_setup end clean 1\n== check_setup begin\n"),
    ("== check_setup begin\n", "== check_setup begin\n== check_setup begin\n"),  # two begins
    ("== electrical end\n", "garbled\n== electrical end\n"),
])
def test_missing_or_garbled_clean_section_fails(old, new):
    assert old in CLEAN
    with pytest.raises(fb.FlowError):
        fb.parse_sta(CLEAN.replace(old, new), "slow")


def test_a_heading_with_no_violator_is_zero():
    # consistent with OpenSTA's counters of zero: it parses
    log = CLEAN.replace("== electrical end\n", "max slew\n\n== electrical end\n")
    assert fb.parse_sta(log, "slow")["checks"]["max_slew_violations"] == 0


@pytest.mark.parametrize("old, new", [
    ("There is 1 input port missing", "There are 1 input port missing"),     # grammar
    ("There is 1 input port missing", "There is 1 input ports missing"),
    ("There are 2 output ports", "There are 3 output ports"),                 # told 3, listed 2
    ("There are 4 unconstrained endpoints.", "There are 4 unconstrained endpoint."),
    ("  u_fb50.bin[2]$_DFF_PN0_/CLK\n", ""),                                  # an item missing
    ("  --------------------------------\n  _1301_/B", "  _1301_/B"),        # a loop's separator
    ("There is 1 generated clock not", "There is 1 generated clocks not"),
    ("  pok\n", "pok\n"),                                                    # not indented
    ("Warning: There is 1 register/latch pin with multiple clocks.\n",
     "Warning: There is 1 register/latch pin with many clocks.\n"),            # unknown kind
    ("Warning: There are 4 unconstrained endpoints.\n",                       # a kind twice
     "Warning: There is 1 unconstrained endpoint.\n  lock\n"
     "Warning: There are 4 unconstrained endpoints.\n"),
    ("== check_setup end clean 0", "== check_setup end clean 1"),             # clean disagrees
    ("max_slew 3 max_capacitance 1", "max_slew 2 max_capacitance 1"),        # counters disagree
    ("max_capacitance 1 max_fanout 2", "max_capacitance 1 max_fanout 3"),
    ("max_fanout 2\n", "max_fanout two\n"),
    ("_1608_/Y                                1.50    1.55   -0.05 (VIOLATED)\n",
     "_1608_/Y                                1.50    1.55   -0.05\n"),        # garbled violator
    ("max slew\n", "max transition\n"),                                      # unknown heading
    ("max fanout\n", "max slew\n"),                                          # a heading twice
    ("== electrical begin\nmax slew\n",                                       # violator, no heading
     "== electrical begin\nband[1]  1.50  1.80  -0.30 (VIOLATED)\nmax slew\n"),
])
def test_garbled_found_section_fails(old, new):
    assert old in FOUND
    with pytest.raises(fb.FlowError):
        fb.parse_sta(FOUND.replace(old, new), "slow_rcmax")


def test_the_bench_prints_every_figure_then_an_error_line_each(tmp_path, monkeypatch, capsys):
    folder = lay_out(tmp_path / "run")
    shutil.copy(CASES / "flow_sta_checks.log", folder / "sta" / "slow_rcmax.log")
    monkeypatch.setattr(fb, "run_flow", lambda folder: (12.0, 11.0))
    monkeypatch.setattr(fb, "reset_figures", lambda folder: (
        {"reset_unknown_outputs_rtl": 0, "reset_unknown_outputs_netlist": 0,
         "reset_netlist_differing_checks": 0}, []))
    assert fb.main(folder) == 1
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line and not line.startswith(("#", "Error")))
    assert list(figures) == list(fb.ORDER)
    assert figures["setup_slack_ns"] == "0.3011"
    assert figures["sta_unconstrained_endpoints_slow_rcmax"] == "4"
    assert figures["sta_warnings_slow_rcmax"] == "3"
    assert figures["sta_unconstrained_endpoints_slow"] == "0"
    errors = [line for line in lines if line.startswith("Error")]
    assert len(errors) == len(FOUND_COUNTS) + len(FOUND_WARNINGS)
    assert "Error: flow: corner slow_rcmax: max_slew_violations = 3" in errors


def test_the_bench_passes_with_clean_checks(tmp_path, monkeypatch, capsys):
    folder = lay_out(tmp_path / "run")
    monkeypatch.setattr(fb, "run_flow", lambda folder: (12.0, 11.0))
    monkeypatch.setattr(fb, "reset_figures", lambda folder: (
        {"reset_unknown_outputs_rtl": 0, "reset_unknown_outputs_netlist": 0,
         "reset_netlist_differing_checks": 0}, []))
    assert fb.main(folder) == 0
    assert not any(line.startswith("Error") for line in capsys.readouterr().out.splitlines())
