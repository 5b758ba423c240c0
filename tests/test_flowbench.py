"""Tests of the flow bench's readers (athalf/flowbench.py) on small typed-in excerpts of the
flow's reports (tests/cases/flow_*: flow/sta.tcl's log at each corner, the detailed router's
report and route metrics, the final metrics), with known answers; garbled and missing input
must fail."""
import shutil
import sys

import pytest

from athalf import flowbench as fb
from athalf.corners import ROOT

CASES = ROOT / "tests" / "cases"


def text(name):
    return (CASES / name).read_text()


# The kit's RC corners' logs, made from the flow-parasitics logs with other slacks (setup,
# hold): setup is worst at slow_rcmax, hold at fast_rcmin.
RC_SLACKS = {"slow_rcmin": (0.5, 0.23), "slow_rcmax": (0.3011, 0.2150),
             "fast_rcmin": (2.96, 0.0987), "fast_rcmax": (2.95, 0.1050)}
# The same corners with every slack above the flow-parasitics ones'.
RC_SLACKS_ABOVE = {"slow_rcmin": (0.5, 0.23), "slow_rcmax": (0.45, 0.2250),
                   "fast_rcmin": (2.96, 0.1030), "fast_rcmax": (2.97, 0.1050)}


def rc_log(corner, setup, hold):
    """CORNER's log: the flow-parasitics log of its Liberty corner with SETUP and HOLD slacks."""
    base = corner.split("_")[0]
    log = text(f"flow_sta_{base}.log").replace(f"corner {base} ", f"corner {corner} ")
    old = [line for line in log.splitlines() if line.startswith("worst slack ")]
    return (log.replace(old[0], f"worst slack max {setup:.4f}")
               .replace(old[1], f"worst slack min {hold:.4f}"))


def lay_out(folder, slow="flow_sta_slow.log", fast="flow_sta_fast.log", rc=RC_SLACKS):
    """A bench folder holding the typed-in reports where flow/run.sh leaves the real ones."""
    (folder / "sta").mkdir(parents=True)
    shutil.copy(CASES / slow, folder / "sta" / "slow.log")
    shutil.copy(CASES / fast, folder / "sta" / "fast.log")
    for corner, (setup, hold) in rc.items():
        (folder / "sta" / f"{corner}.log").write_text(rc_log(corner, setup, hold))
    for name, sub in zip(fb.DIRS, ("results", "reports", "logs")):
        (folder / sub).mkdir(parents=True)
    (folder / "flow_dirs").write_text("".join(f"{name}={folder / sub}\n" for name, sub in
                                              zip(fb.DIRS, ("results", "reports", "logs"))))
    shutil.copy(CASES / "flow_route_drc.rpt", folder / "reports" / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_route_metrics.json", folder / "logs" / "5_2_route.json")
    shutil.copy(CASES / "flow_finish_metrics.json", folder / "logs" / "6_report.json")
    return folder


def test_sta_log_known_answer():
    slow = fb.parse_sta(text("flow_sta_slow.log"), "slow")
    assert (slow["setup"], slow["hold"]) == (0.4120, 0.2210)
    assert slow["periods"] == {"clk50": 20.0, "fb200": 4.315, "fb50": 17.26}
    fast = fb.parse_sta(text("flow_sta_fast.log"), "fast")
    assert (fast["setup"], fast["hold"]) == (2.9553, 0.1024)


def test_negative_slack_keeps_its_sign():
    log = text("flow_sta_slow.log").replace("worst slack max 0.4120", "worst slack max -0.3319")
    assert fb.parse_sta(log, "slow")["setup"] == -0.3319


def test_worst_of_two_corners_in_both_orders():
    assert fb.worst({"slow": 0.412, "fast": 2.955}) == (0.412, "slow")
    assert fb.worst({"fast": 2.955, "slow": 0.412}) == (0.412, "slow")
    assert fb.worst({"slow": 0.221, "fast": 0.102}) == (0.102, "fast")
    assert fb.worst({"fast": 0.102, "slow": 0.221}) == (0.102, "fast")
    with pytest.raises(fb.FlowError):
        fb.worst({})


def test_figures_pick_each_worst_corner(tmp_path):
    # setup is worst at the slow corner on the kit's max RC, hold at the fast one on its min RC
    fig, problems = fb.figures(lay_out(tmp_path))
    assert problems == []
    assert (fig["setup_slack_ns"], fig["setup_worst_corner"]) == (0.3011, "slow_rcmax")
    assert (fig["hold_slack_ns"], fig["hold_worst_corner"]) == (0.0987, "fast_rcmin")
    assert (fig["setup_slack_slow_ns"], fig["setup_slack_fast_ns"]) == (0.412, 2.9553)
    assert (fig["hold_slack_slow_ns"], fig["hold_slack_fast_ns"]) == (0.221, 0.1024)
    assert (fig["setup_slack_fast_rcmax_ns"], fig["hold_slack_slow_rcmin_ns"]) == (2.95, 0.23)
    assert fig["route_violations"] == 2
    assert (fig["cells"], fig["tap_cells"], fig["area_um2"]) == (1389, 319, 11862.6)
    assert (fig["period_clk50_ns"], fig["period_fb200_ns"], fig["period_fb50_ns"]) == (20.0, 4.315, 17.26)
    for corner in fb.CORNERS:
        assert fig[f"sta_unconstrained_endpoints_{corner}"] == 0
        assert fig[f"sta_max_slew_violations_{corner}"] == 0
        assert fig[f"sta_warnings_{corner}"] == 0
    assert all(name in fig for name in fb.ORDER if not name.startswith(("flow_", "reset_")))


def test_figures_with_the_rc_corners_above(tmp_path):
    # every RC-corner slack above the flow-parasitics ones: the worst are those again
    fig, _ = fb.figures(lay_out(tmp_path, rc=RC_SLACKS_ABOVE))
    assert (fig["setup_slack_ns"], fig["setup_worst_corner"]) == (0.412, "slow")
    assert (fig["hold_slack_ns"], fig["hold_worst_corner"]) == (0.1024, "fast")


def test_figures_with_the_corners_swapped(tmp_path):
    # the slow log's figures under the fast name and back: the picks follow the values
    swap = tmp_path / "cases"
    swap.mkdir()
    (swap / "slow.log").write_text(text("flow_sta_fast.log").replace("corner fast", "corner slow"))
    (swap / "fast.log").write_text(text("flow_sta_slow.log").replace("corner slow", "corner fast"))
    folder = tmp_path / "run"
    lay_out(folder, rc=RC_SLACKS_ABOVE)
    shutil.copy(swap / "slow.log", folder / "sta" / "slow.log")
    shutil.copy(swap / "fast.log", folder / "sta" / "fast.log")
    fig, _ = fb.figures(folder)
    assert (fig["setup_slack_ns"], fig["setup_worst_corner"]) == (0.412, "fast")
    assert (fig["hold_slack_ns"], fig["hold_worst_corner"]) == (0.1024, "slow")


@pytest.mark.parametrize("old, new", [
    ("worst slack max 0.4120\n", ""),                                        # no setup slack
    ("worst slack min 0.2210\n", ""),                                        # no hold slack
    ("worst slack min 0.2210\n", "worst slack min 0.2210\nworst slack min 0.3\n"),  # two
    ("worst slack max 0.4120", "worst slack max INF"),                       # nothing timed
    ("worst slack max 0.4120", "worst slack max 0.41.20"),                   # garbled number
    ("corner slow liberty", "corner fast liberty"),                          # another corner
    ("clock fb50 period 17.2600\n", ""),                                     # a clock missing
    ("== summary\n", "== summary\n[ERROR STA-0300] read_spef failed\n"),     # an error line
    ("== summary\n", "== summary\nError: ATHALF_SPEF is not readable\n"),
])
def test_garbled_or_incomplete_sta_log_fails(old, new):
    log = text("flow_sta_slow.log")
    assert old in log
    with pytest.raises(fb.FlowError):
        fb.parse_sta(log.replace(old, new), "slow")


def test_empty_sta_log_fails():
    with pytest.raises(fb.FlowError):
        fb.parse_sta("", "slow")


def test_route_report_known_answer_and_clean_route():
    assert fb.parse_route(text("flow_route_drc.rpt"), text("flow_route_metrics.json")) == 2
    clean = text("flow_route_metrics.json").replace('"detailedroute__route__drc_errors": 2',
                                                    '"detailedroute__route__drc_errors": 0')
    assert fb.parse_route("", clean) == 0


@pytest.mark.parametrize("report, metrics", [
    ("", text("flow_route_metrics.json")),                                   # report and metrics disagree
    ("garbled\n", '{"detailedroute__route__drc_errors": 0}'),                # a report with no violation type
    (text("flow_route_drc.rpt"), '{"detailedroute__route__drc_errors__iter:0": 2}'),  # no final count
    (text("flow_route_drc.rpt"), "detailedroute__route__drc_errors = 2"),    # not JSON
    (text("flow_route_drc.rpt"), '{"detailedroute__route__drc_errors": "2"}'),  # not a number
])
def test_garbled_or_disagreeing_route_reports_fail(report, metrics):
    with pytest.raises(fb.FlowError):
        fb.parse_route(report, metrics)


def test_finish_metrics_known_answer_and_missing_key():
    assert fb.parse_finish(text("flow_finish_metrics.json")) == {
        "cells": 1389, "tap_cells": 319, "area_um2": 11862.6}
    with pytest.raises(fb.FlowError):
        fb.parse_finish(text("flow_finish_metrics.json").replace("area__stdcell", "area__other"))
    with pytest.raises(fb.FlowError):
        fb.parse_finish("{}")


@pytest.mark.parametrize("missing", ["sta/fast.log", "sta/slow.log", "sta/slow_rcmax.log",
                                     "sta/fast_rcmin.log", "reports/5_route_drc.rpt",
                                     "logs/5_2_route.json", "logs/6_report.json", "flow_dirs"])
def test_a_missing_report_fails(tmp_path, missing):
    folder = lay_out(tmp_path)
    (folder / missing).unlink()
    with pytest.raises(fb.FlowError):
        fb.figures(folder)


def test_corners_that_disagree_on_a_period_fail(tmp_path):
    folder = lay_out(tmp_path)
    log = folder / "sta" / "fast.log"
    log.write_text(log.read_text().replace("clock fb200 period 4.3150", "clock fb200 period 5.0000"))
    with pytest.raises(fb.FlowError):
        fb.figures(folder)


def test_a_failed_flow_is_an_error(tmp_path, monkeypatch, capsys):
    script = tmp_path / "run.sh"
    script.write_text("echo 'Error: the flow failed (exit 2)'\nexit 1\n")
    monkeypatch.setattr(fb, "SCRIPT", script)
    assert fb.main(tmp_path / "run") == 1
    out = capsys.readouterr().out
    assert out.startswith("Error") and "= " not in out


def test_flow_wall_and_cpu_time_are_told_apart(tmp_path, monkeypatch):
    # a child that sleeps 0.4 s uses almost no CPU; one that spins 0.4 s of CPU uses it all
    script = tmp_path / "run.sh"
    monkeypatch.setattr(fb, "SCRIPT", script)
    script.write_text("sleep 0.4\n")
    wall, cpu = fb.run_flow(tmp_path)
    assert wall >= 0.4 and cpu < 0.2
    script.write_text(f"{sys.executable} -c 'import time\nt = time.process_time()\n"
                      "while time.process_time() - t < 0.4: pass'\n")
    wall, cpu = fb.run_flow(tmp_path)
    assert cpu >= 0.35 and wall >= cpu * 0.9


def test_differing_checks():
    rtl = {"idle": [(196.0, 0, "0" * 20), (197.0, 1, "0" * 20)], "toggle": [(196.0, 0, "1" * 20)],
           "nopok": [(196.0, 0, "1" * 20)]}
    same = {phase: list(checks) for phase, checks in rtl.items()}
    assert fb.differing_checks(rtl, same) == []
    other = dict(rtl, idle=[(196.0, 0, "0" * 20), (197.0, 1, "1" + "0" * 19)])
    assert fb.differing_checks(rtl, other) == [("idle", 197.0, 1, "0" * 20, "1" + "0" * 19)]
    with pytest.raises(fb.FlowError):
        fb.differing_checks(rtl, dict(rtl, idle=rtl["idle"][:1]))


def test_reset_without_a_netlist_fails(tmp_path):
    with pytest.raises(fb.FlowError):
        fb.reset_figures(tmp_path)


def test_reset_on_a_netlist_counts_its_own_unknowns(tmp_path):
    # tests/cases/flow_reset_netlist.v where the flow leaves its netlist, run with the kit's
    # cell models: lock unknown in the three runs (3), the RTL's none; the other outputs differ
    # from the RTL's values, so every check line differs (48 + 48 + 60)
    lay_out(tmp_path)
    shutil.copy(CASES / "flow_reset_netlist.v", tmp_path / "results" / fb.NETLIST)
    fig, notes = fb.reset_figures(tmp_path)
    assert fig["reset_unknown_outputs_rtl"] == 0
    assert fig["reset_unknown_outputs_netlist"] == 3
    assert fig["reset_netlist_differing_checks"] == 156
    assert [n for n in notes if "netlist only" in n] == [
        "# netlist only, fb200 and fb50 idle: unknown after reset: lock",
        "# netlist only, fb200 and fb50 toggle: unknown after reset: lock",
        "# netlist only, fb200 and fb50 nopok: unknown after reset: lock"]


def test_no_kit_no_cell_models(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(fb.FlowError):
        fb.cell_models()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(fb.FlowError):
        fb.cell_models()


def test_flow_dirs_garbled_or_short_fails(tmp_path):
    folder = lay_out(tmp_path / "run")
    assert fb.flow_dirs(folder)["LOG_DIR"] == folder / "logs"
    (folder / "flow_dirs").write_text("RESULTS_DIR=/x\nREPORTS_DIR=/y\n")
    with pytest.raises(fb.FlowError):
        fb.flow_dirs(folder)
    (folder / "flow_dirs").write_text("RESULTS_DIR /x\nREPORTS_DIR=/y\nLOG_DIR=/z\n")
    with pytest.raises(fb.FlowError):
        fb.flow_dirs(folder)
