"""Bench `flow`: the logic through the kit's stock OpenROAD flow (the specification's rows
setup_slack, hold_slack and route_violations).

Runs flow/run.sh in the bench's folder: rtl/athalf_ctrl.sv through OpenROAD-flow-scripts
(sky130hd, flow/config.mk, constraints flow/athalf_ctrl.sdc) from synthesis to routing and the
flow's final report, then the routed design timed at six timing corners, one openroad process
each, with a 5 % derate (flow/sta.tcl): the slow Liberty corner (ss_n40C_1v60) and the fast one
(ff_n40C_1v95), each on three sets of parasitics. Then the reset test (athalf/resetbench.py)
runs on the synthesised netlist (1_2_yosys.v, with the kit's cell models) beside the RTL.

Parasitics (RC corners). The flow extracts once (6_final.spef: OpenRCX with the platform's one
rule set, platforms/sky130hd/rcx_patterns.rules, a single model with no min or max; setRC.tcl
is one set of layer RC for the estimates before routing), so that one set does not bracket the
wires. The kit's OpenRCX rules (libs.tech/openlane/rules.openrcx.sky130A.{min,nom,max}.calibre)
do: on the routed design of `bash flow/run.sh build/flow_probe` at commit 523b3fd (routed
layout, OpenRCX on its 6_final.odb) they gave 4.16, 4.66 and 5.15 pF of total net capacitance
(the sum of the SPEF's *D_NET totals) against 4.74 pF in the flow's SPEF: the maximum RC carries
8.5 % more than the flow's set, beyond the 5 % derate, and timed by flow/sta.tcl on that
layout it took the worst setup slack from 0.1426 ns (slow, the flow's SPEF) to 0.0736 ns
(slow_rcmax). Extraction costs
about a second, so each Liberty corner is also timed on the kit's minimum and maximum RC
(slow_rcmin, slow_rcmax, fast_rcmin, fast_rcmax: OpenRCX in flow/sta.tcl, its SPEF left in the
bench's sta/ folder), and the rows take the worst of all six. The kit's magic- and
spef_extractor-derived sets are left out: on the same design they gave 11 to 22 pF, and
2.37 pF at min, nom and max alike.

Figures (the flow runs at no process corner of the limits: its own corners are its libraries):
  setup_slack_ns, hold_slack_ns   the worst of the six timing corners (ns)
  setup_slack_CORNER_ns           each timing corner's, and the same for hold
  route_violations                violations left by the detailed router (its report
                                  5_route_drc.rpt, agreeing with the flow's route metrics)
  cells, tap_cells, area_um2      the flow's final standard-cell count (well taps included,
                                  fill left out), its tap cells and that area
  period_CLOCK_ns                 each clock's period as timed (clk50, fb200, fb50)
  flow_wall_s, flow_cpu_s         the flow's wall time and its processes' CPU time (s)
  reset_unknown_outputs_rtl       output bits unknown after reset, RTL (as bench reset)
  reset_unknown_outputs_netlist   the same on the synthesised netlist
  reset_netlist_differing_checks  check lines where the netlist's outputs differ from the RTL's
                                  (told, not judged here: the cell models' unit delays move the
                                  instants at which fb200's count is sampled, so a window's
                                  count, register COUNT, may differ by one; the reset bench,
                                  athalf/resetbench.py, synthesises the same netlist itself and
                                  judges its run against the header's values)
  sta_KIND_CORNER                 at each timing corner, OpenSTA's check_setup -verbose: the
                                  counts unconstrained_endpoints, unclocked_pins,
                                  multiple_clock_pins, no_input_delay, no_output_delay, loops,
                                  generated_clocks (each as OpenSTA reports it: pins, ports,
                                  loops or clocks); report_check_types' violators:
                                  max_slew_violations, max_capacitance_violations,
                                  max_fanout_violations (pins listed, agreeing with OpenSTA's own
                                  counters); warnings: the warning lines of the corner's log
                                  ("[WARNING ...]" from OpenROAD's tools, OpenSTA's among them,
                                  and "Warning:" lines outside the check_setup section, whose
                                  lines are counted above)
Every figure is printed; then a count above that is not zero (a check that found something, a
violator, a warning not in BENIGN_WARNINGS) is a line starting `Error` and a non-zero exit. A
missing, unreadable or garbled report or section, a flow step or a simulation that fails: a
line starting `Error` and a non-zero exit, with no figures, never a zero.
"""
import json
import math
import re
import resource
import subprocess
import time
from pathlib import Path

from . import resetbench
from .corners import ROOT

SCRIPT = ROOT / "flow" / "run.sh"
# Timing corners, as flow/run.sh names its logs: each Liberty corner on the flow's parasitics,
# then on the kit's minimum and maximum RC.
CORNERS = ("slow", "fast", "slow_rcmin", "slow_rcmax", "fast_rcmin", "fast_rcmax")
CLOCKS = ("clk50", "fb200", "fb50")
DIRS = ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR")   # the flow's folders, as flow/run.sh lists them
NETLIST = resetbench.NETLIST
NETLIST_DEFINES = resetbench.NETLIST_DEFINES

_NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
_SLACK = {kind: re.compile(rf"^worst slack {kind}\s+(\S+)\s*$") for kind in ("max", "min")}
_CLOCK = re.compile(rf"^clock (\S+) period {_NUMBER}\s*$")
_VIOLATION = re.compile(r"^\s*violation type:")

# check_setup's kinds: (figure name, OpenSTA's message after "There is/are N", with {s} where
# it adds its plural), in the order OpenSTA checks them (its CheckTiming.cc).
CHECK_KINDS = (("no_input_delay", "input port{s} missing set_input_delay"),
               ("no_output_delay", "output port{s} missing set_output_delay"),
               ("unclocked_pins", "unclocked register/latch pin{s}"),
               ("multiple_clock_pins", "register/latch pin{s} with multiple clocks"),
               ("unconstrained_endpoints", "unconstrained endpoint{s}"),
               ("loops", "combinational loop{s} in the design"),
               ("generated_clocks", "generated clock{s} not connected to a clock source"))
_CHECK = {kind: re.compile(r"^Warning: There (is|are) (\d+) "
                           + re.escape(message).replace(re.escape("{s}"), "(s?)") + r"\.$")
          for kind, message in CHECK_KINDS}
_CHECK_BEGIN = "== check_setup begin"
_CHECK_END = re.compile(r"^== check_setup end clean ([01])$")
_LOOP_SEPARATOR = "-" * 32    # OpenSTA's line after each combinational loop's pins
# report_check_types' electrical sections: (figure name, its heading)
ELECTRICAL_KINDS = (("max_slew_violations", "max slew"),
                    ("max_capacitance_violations", "max capacitance"),
                    ("max_fanout_violations", "max fanout"))
_ELECTRICAL_BEGIN = "== electrical begin"
_ELECTRICAL_END = re.compile(r"^== electrical end$")
_ELECTRICAL_COUNTS = re.compile(r"^electrical violations max_slew (\d+) max_capacitance (\d+) "
                                r"max_fanout (\d+)$")
_TABLE_HEAD = re.compile(r"^Pin\s+Limit\s+\S+\s+Slack$")
_VIOLATOR = re.compile(r"^\S+\s.*\(VIOLATED\)$")
# Warning lines: OpenROAD's logger ([WARNING STA-0366] ...) and OpenSTA's own report form.
_WARNING = re.compile(r"^(\[WARNING |Warning:)")
# Warnings that are benign, each by its message (a regular expression on the whole line) with
# the reason. None is: no warning was met in this design's timing logs (openroad 26Q2, all six
# corners), and any warning found is an Error until it is understood and listed here.
BENIGN_WARNINGS = ()


class FlowError(RuntimeError):
    pass


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text!r} (no path was timed)")
    return value


def parse_sta(text, corner):
    """One timing corner's log (flow/sta.tcl): {'setup': ns, 'hold': ns, 'periods': {clock: ns},
    'checks': {kind: count} (check_setup's and the electrical violators, CHECK_KINDS and
    ELECTRICAL_KINDS), 'warnings': [line]}.

    Raises FlowError when the log is of another corner, has an error line, lacks a worst slack
    (or has two), reads a slack that is not a finite number, misses a clock, or lacks a
    section or has one garbled (parse_check_setup, parse_electrical).
    """
    lines = text.splitlines()
    if not any(line.startswith(f"corner {corner} ") for line in lines):
        raise FlowError(f"timing log of corner {corner}: no 'corner {corner}' line")
    errors = [line for line in lines if line.startswith(("Error", "[ERROR"))]
    if errors:
        raise FlowError(f"timing log of corner {corner}: {errors[0]}")
    result = {}
    for kind, key in (("max", "setup"), ("min", "hold")):
        found = [m.group(1) for m in map(_SLACK[kind].match, lines) if m]
        if len(found) != 1:
            raise FlowError(f"timing log of corner {corner}: {len(found)} 'worst slack {kind}' "
                            "lines, not one")
        result[key] = _number(found[0], f"corner {corner} worst slack {kind}")
    periods = {}
    for match in filter(None, map(_CLOCK.match, lines)):
        periods[match.group(1)] = _number(match.group(2), f"clock {match.group(1)} period")
    missing = [clock for clock in CLOCKS if clock not in periods]
    if missing:
        raise FlowError(f"timing log of corner {corner}: no period for {', '.join(missing)}")
    result["periods"] = periods
    start, end, body = section(lines, _CHECK_BEGIN, _CHECK_END, f"corner {corner} check_setup")
    checks = parse_check_setup(body, int(_CHECK_END.match(lines[end]).group(1)),
                               f"corner {corner} check_setup")
    checks.update(parse_electrical(lines, f"corner {corner} electrical"))
    result["checks"] = checks
    result["warnings"] = [line for i, line in enumerate(lines)
                          if _WARNING.match(line) and not start <= i <= end]
    return result


def section(lines, begin, end, what):
    """The lines between the line BEGIN and the line matching END (a compiled pattern), each
    there once, END after BEGIN: (index of BEGIN, index of END, the lines between)."""
    starts = [i for i, line in enumerate(lines) if line == begin]
    ends = [i for i, line in enumerate(lines) if end.match(line)]
    if len(starts) != 1 or len(ends) != 1:
        raise FlowError(f"{what}: {len(starts)} begin and {len(ends)} end lines, not one each")
    if ends[0] < starts[0]:
        raise FlowError(f"{what}: its end line comes before its begin line")
    return starts[0], ends[0], lines[starts[0] + 1:ends[0]]


def parse_check_setup(body, clean, what):
    """check_setup -verbose's lines BODY ({kind: count} for every kind of CHECK_KINDS, 0 where
    it printed nothing); CLEAN is its return value (1 when it found nothing), which must agree.
    Each kind's line 'Warning: There is/are N ...' (once at most, its grammar agreeing with N)
    is followed by its items, each indented by two spaces: N pins, ports or clocks, or for the
    loops N loops each ending in OpenSTA's separator line. Any other line is garbled."""
    counts = {kind: 0 for kind, _ in CHECK_KINDS}
    items = {}
    kind = None
    for line in body:
        found = [(name, m) for name, m in ((name, _CHECK[name].match(line)) for name in _CHECK) if m]
        if found:
            kind, match = found[0]
            if kind in items:
                raise FlowError(f"{what}: two lines of kind {kind}")
            verb, number, plural = match.group(1), int(match.group(2)), match.group(3)
            if number < 1 or (verb == "is") != (number == 1) or (plural == "") != (number == 1):
                raise FlowError(f"{what}: garbled count in {line!r}")
            counts[kind] = number
            items[kind] = []
        elif kind is not None and line.startswith("  ") and line.strip():
            items[kind].append(line.strip())
        else:
            raise FlowError(f"{what}: garbled line {line!r}")
    for kind, listed in items.items():
        told = sum(1 for item in listed if item == _LOOP_SEPARATOR) if kind == "loops" else len(listed)
        if told != counts[kind]:
            raise FlowError(f"{what}: {kind}: {counts[kind]} told, {told} listed")
    if clean != (not items):
        raise FlowError(f"{what}: it returned {clean} with {len(items)} kinds found")
    return counts


def parse_electrical(lines, what):
    """report_check_types' violators in the electrical section of LINES ({kind: count} for
    every kind of ELECTRICAL_KINDS): under each heading (once at most) a table of pins, each
    violator's line ending '(VIOLATED)'. The counts must agree with the line 'electrical
    violations ...' after the section, OpenSTA's own counters. Any other line is garbled."""
    _, end, body = section(lines, _ELECTRICAL_BEGIN, _ELECTRICAL_END, what)
    headings = {heading: kind for kind, heading in ELECTRICAL_KINDS}
    counts = {kind: 0 for kind, _ in ELECTRICAL_KINDS}
    seen = set()
    kind = None
    for line in body:
        if line in headings:
            kind = headings[line]
            if kind in seen:
                raise FlowError(f"{what}: two '{line}' headings")
            seen.add(kind)
        elif not line.strip() or (kind and (_TABLE_HEAD.match(line) or set(line) == {"-"})):
            continue
        elif kind and _VIOLATOR.match(line):
            counts[kind] += 1
        else:
            raise FlowError(f"{what}: garbled line {line!r}")
    told = [m for m in map(_ELECTRICAL_COUNTS.match, lines[end + 1:]) if m]
    if len(told) != 1:
        raise FlowError(f"{what}: {len(told)} 'electrical violations' lines after the section, "
                        "not one")
    for (kind, _), value in zip(ELECTRICAL_KINDS, told[0].groups()):
        if int(value) != counts[kind]:
            raise FlowError(f"{what}: {kind}: {counts[kind]} listed, OpenSTA counts {value}")
    return counts


def benign(line):
    return any(re.fullmatch(message, line) for message, _reason in BENIGN_WARNINGS)


def check_problems(timed):
    """The Error lines of the checks of TIMED ({corner: parse_sta's result}): each count that
    is not zero, each warning that is not benign."""
    found = []
    for corner, result in timed.items():
        for kind, count in result["checks"].items():
            if count:
                found.append(f"corner {corner}: {kind} = {count}")
        for line in result["warnings"]:
            if not benign(line):
                found.append(f"corner {corner}: warning: {line}")
    return found


def worst(values):
    """The least of VALUES ({corner: slack}): (slack, corner)."""
    if not values:
        raise FlowError("no corner timed")
    corner = min(values, key=lambda name: values[name])
    return values[corner], corner


def parse_route(report, metrics):
    """Violations left by the detailed router: REPORT is its DRC report (5_route_drc.rpt, empty
    when clean), METRICS the text of the flow's route metrics (5_2_route.json). The two must
    agree."""
    counted = sum(1 for line in report.splitlines() if _VIOLATION.match(line))
    if report.strip() and not counted:
        raise FlowError("the router's report is not empty but names no violation type")
    value = _metric(metrics, "detailedroute__route__drc_errors", "route metrics")
    if value != counted:
        raise FlowError(f"the router's report lists {counted} violations, its metrics {value}")
    return counted


def _metric(text, key, what):
    try:
        data = json.loads(text)
    except ValueError as error:
        raise FlowError(f"{what}: not JSON ({error})") from None
    if not isinstance(data, dict) or key not in data:
        raise FlowError(f"{what}: no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{what}: {key} = {value!r} is not a number")
    return value


def parse_finish(metrics):
    """The flow's final cell count, tap cells and area from its final metrics (6_report.json)."""
    cells = _metric(metrics, "finish__design__instance__count__stdcell", "final metrics")
    taps = _metric(metrics, "finish__design__instance__count__class:tap_cell", "final metrics")
    area = _metric(metrics, "finish__design__instance__area__stdcell", "final metrics")
    if cells <= 0 or area <= 0:
        raise FlowError(f"final metrics: {cells} cells, {area} um^2")
    return {"cells": int(cells), "tap_cells": int(taps), "area_um2": float(area)}


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FlowError(f"unreadable report {path}: {error}") from None


def flow_dirs(folder):
    """The flow's own folders ({RESULTS_DIR, REPORTS_DIR, LOG_DIR: Path}) from the file
    flow_dirs that flow/run.sh writes in FOLDER (lines NAME=PATH, as the flow gives them)."""
    text = read(Path(folder) / "flow_dirs")
    dirs = {}
    for line in text.splitlines():
        name, sep, value = line.partition("=")
        if not sep or name not in DIRS or not value.strip():
            raise FlowError(f"garbled line in flow_dirs: {line!r}")
        dirs[name] = Path(value.strip())
    missing = [name for name in DIRS if name not in dirs]
    if missing:
        raise FlowError(f"flow_dirs gives no {', '.join(missing)}")
    return dirs


def run_flow(folder):
    """flow/run.sh in FOLDER: returns (wall s, CPU s of its processes)."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    done = subprocess.run(["bash", str(SCRIPT), str(folder)], capture_output=True, text=True)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    (Path(folder) / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-5:]
        raise FlowError(f"flow/run.sh failed (exit {done.returncode}): {' | '.join(tail)}")
    return wall, cpu


def figures(folder):
    """The figures from the reports in FOLDER (after run_flow), and the Error lines of the
    timing logs' checks (check_problems)."""
    folder = Path(folder)
    timed = {corner: parse_sta(read(folder / "sta" / f"{corner}.log"), corner) for corner in CORNERS}
    fig = {}
    for key in ("setup", "hold"):
        per = {corner: timed[corner][key] for corner in CORNERS}
        fig[f"{key}_slack_ns"], fig[f"{key}_worst_corner"] = worst(per)
        for corner in CORNERS:
            fig[f"{key}_slack_{corner}_ns"] = per[corner]
    for corner in CORNERS:
        for kind, count in timed[corner]["checks"].items():
            fig[f"sta_{kind}_{corner}"] = count
        fig[f"sta_warnings_{corner}"] = len(timed[corner]["warnings"])
    for clock in CLOCKS:
        periods = {timed[corner]["periods"][clock] for corner in CORNERS}
        if len(periods) != 1:
            raise FlowError(f"clock {clock}: the corners timed it at {sorted(periods)} ns")
        fig[f"period_{clock}_ns"] = periods.pop()
    dirs = flow_dirs(folder)
    fig["route_violations"] = parse_route(read(dirs["REPORTS_DIR"] / "5_route_drc.rpt"),
                                          read(dirs["LOG_DIR"] / "5_2_route.json"))
    fig.update(parse_finish(read(dirs["LOG_DIR"] / "6_report.json")))
    return fig, check_problems(timed)


def cell_models():
    try:
        return resetbench.cell_models()
    except resetbench.ResetError as error:
        raise FlowError(str(error)) from None


def differing_checks(rtl, netlist):
    """Check lines where NETLIST's output bits differ from RTL's: (phase, time, addr, RTL bits,
    netlist bits) each."""
    found = []
    for phase in resetbench.PHASES:
        if len(rtl[phase]) != len(netlist[phase]):
            raise FlowError(f"phase {phase}: {len(rtl[phase])} RTL checks, {len(netlist[phase])} netlist")
        for (time_ns, addr, bits), (time_n, addr_n, bits_n) in zip(rtl[phase], netlist[phase]):
            if (time_ns, addr) != (time_n, addr_n):
                raise FlowError(f"phase {phase}: check at {time_ns} ns addr {addr} against "
                                f"{time_n} ns addr {addr_n}")
            if bits != bits_n:
                found.append((phase, time_ns, addr, bits, bits_n))
    return found


def reset_figures(folder):
    """The reset test on the RTL and on the synthesised netlist, side by side."""
    folder = Path(folder)
    netlist = flow_dirs(folder)["RESULTS_DIR"] / NETLIST
    if not netlist.is_file():
        raise FlowError(f"missing netlist {netlist}")
    try:
        rtl = resetbench.run(folder / "reset_rtl")
        gates = resetbench.run(folder / "reset_netlist", [netlist, *cell_models()], NETLIST_DEFINES)
        fig_rtl, fig_gates = resetbench.figures(rtl), resetbench.figures(gates)
    except resetbench.ResetError as error:
        raise FlowError(f"reset test: {error}") from None
    notes = []
    for phase in resetbench.PHASES:
        only = [name for name in resetbench.unknown_bits(gates[phase])
                if name not in resetbench.unknown_bits(rtl[phase])]
        if only:
            notes.append(f"# netlist only, fb200 and fb50 {phase}: unknown after reset: {', '.join(only)}")
    differ = differing_checks(rtl, gates)
    for phase, time_ns, addr, bits, bits_n in differ:
        notes.append(f"# netlist differs from the RTL: {phase} at {time_ns} ns, reg_addr {addr}: "
                     f"RTL {bits}, netlist {bits_n} ({', '.join(resetbench.OUTPUTS)})")
    return {"reset_unknown_outputs_rtl": fig_rtl["unknown_outputs"],
            "reset_unknown_outputs_netlist": fig_gates["unknown_outputs"],
            "reset_netlist_differing_checks": len(differ)}, notes


ORDER = ("setup_slack_ns", "hold_slack_ns", "route_violations",
         *(f"{key}_slack_{corner}_ns" for key in ("setup", "hold") for corner in CORNERS),
         "cells", "tap_cells", "area_um2", "period_clk50_ns", "period_fb200_ns", "period_fb50_ns",
         "flow_wall_s", "flow_cpu_s", "reset_unknown_outputs_rtl", "reset_unknown_outputs_netlist",
         "reset_netlist_differing_checks",
         *(f"sta_{kind}_{corner}" for corner in CORNERS
           for kind in (*(k for k, _ in CHECK_KINDS), *(k for k, _ in ELECTRICAL_KINDS), "warnings")))


def main(folder, argv=()):
    folder = Path(folder).resolve()
    try:
        wall, cpu = run_flow(folder)
        fig, problems = figures(folder)
        fig["flow_wall_s"], fig["flow_cpu_s"] = round(wall, 1), round(cpu, 1)
        reset, notes = reset_figures(folder)
        fig.update(reset)
    except FlowError as error:
        print(f"Error: flow: {error}")
        return 1
    print(f"# worst setup at the {fig['setup_worst_corner']} corner, worst hold at the "
          f"{fig['hold_worst_corner']} corner (5 % derate; slow and fast on the flow's extracted "
          "parasitics, _rcmin and _rcmax on the kit's minimum and maximum RC)")
    for note in notes:
        print(note)
    for name in ORDER:
        print(f"{name} = {fig[name]}")
    for problem in problems:
        print(f"Error: flow: {problem}")
    return 1 if problems else 0
