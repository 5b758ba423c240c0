"""Bench `flow`: the logic through the kit's stock OpenROAD flow (the specification's rows
setup_slack, hold_slack and route_violations).

Runs flow/run.sh in the bench's folder: rtl/athalf_ctrl.sv through OpenROAD-flow-scripts
(sky130hd, flow/config.mk, constraints flow/athalf_ctrl.sdc) from synthesis to routing and the
flow's final report, then the routed design timed at the slow corner (ss_n40C_1v60) and at the
fast one (ff_n40C_1v95), one openroad process each, on the flow's extracted parasitics with a
5 % derate (flow/sta.tcl). Then the reset test (athalf/resetbench.py) runs on the synthesised
netlist (1_2_yosys.v, with the kit's cell models) beside the RTL.

Figures (the flow runs at no process corner of the limits: its own corners are its libraries):
  setup_slack_ns, hold_slack_ns   the worst of the two corners (ns)
  setup_slack_slow_ns, _fast_ns   each corner's, and the same for hold
  route_violations                violations left by the detailed router (its report
                                  5_route_drc.rpt, agreeing with the flow's route metrics)
  cells, tap_cells, area_um2      the flow's final standard-cell count (well taps included,
                                  fill left out), its tap cells and that area
  period_CLOCK_ns                 each clock's period as timed (clk50, fb200, fb50)
  flow_wall_s, flow_cpu_s         the flow's wall time and its processes' CPU time (s)
  reset_unknown_outputs_rtl       output bits unknown after reset, RTL (as bench reset)
  reset_unknown_outputs_netlist   the same on the synthesised netlist
  reset_netlist_differing_checks  check lines where the netlist's outputs differ from the RTL's
                                  (told, not judged: the cell models' unit delays move the
                                  instants at which fb200's count is sampled, so a window's
                                  count, register COUNT, may differ by one)
A missing or unreadable report, a flow step or a simulation that fails: a line starting
`Error` and a non-zero exit, never a zero.
"""
import json
import math
import os
import re
import resource
import subprocess
import time
from pathlib import Path

from . import resetbench
from .corners import ROOT

SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
CLOCKS = ("clk50", "fb200", "fb50")
DIRS = ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR")   # the flow's folders, as flow/run.sh lists them
NETLIST = "1_2_yosys.v"
CELL_MODELS = ("sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v",
               "sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v")
NETLIST_DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")

_NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
_SLACK = {kind: re.compile(rf"^worst slack {kind}\s+(\S+)\s*$") for kind in ("max", "min")}
_CLOCK = re.compile(rf"^clock (\S+) period {_NUMBER}\s*$")
_VIOLATION = re.compile(r"^\s*violation type:")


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
    """One corner's timing log (flow/sta.tcl): {'setup': ns, 'hold': ns, 'periods': {clock: ns}}.

    Raises FlowError when the log is of another corner, has an error line, lacks a worst slack
    (or has two), reads a slack that is not a finite number, or misses a clock.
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
    return result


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
    """The figures from the reports in FOLDER (after run_flow)."""
    folder = Path(folder)
    timed = {corner: parse_sta(read(folder / "sta" / f"{corner}.log"), corner) for corner in CORNERS}
    fig = {}
    for key in ("setup", "hold"):
        per = {corner: timed[corner][key] for corner in CORNERS}
        fig[f"{key}_slack_ns"], fig[f"{key}_worst_corner"] = worst(per)
        for corner in CORNERS:
            fig[f"{key}_slack_{corner}_ns"] = per[corner]
    for clock in CLOCKS:
        periods = {timed[corner]["periods"][clock] for corner in CORNERS}
        if len(periods) != 1:
            raise FlowError(f"clock {clock}: the corners timed it at {sorted(periods)} ns")
        fig[f"period_{clock}_ns"] = periods.pop()
    dirs = flow_dirs(folder)
    fig["route_violations"] = parse_route(read(dirs["REPORTS_DIR"] / "5_route_drc.rpt"),
                                          read(dirs["LOG_DIR"] / "5_2_route.json"))
    fig.update(parse_finish(read(dirs["LOG_DIR"] / "6_report.json")))
    return fig


def cell_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FlowError("PDK_ROOT is not set: the kit's cell models can't be found")
    paths = [Path(root, model) for model in CELL_MODELS]
    for path in paths:
        if not path.is_file():
            raise FlowError(f"missing cell model {path}")
    return paths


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
         "setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns", "hold_slack_fast_ns",
         "cells", "tap_cells", "area_um2", "period_clk50_ns", "period_fb200_ns", "period_fb50_ns",
         "flow_wall_s", "flow_cpu_s", "reset_unknown_outputs_rtl", "reset_unknown_outputs_netlist",
         "reset_netlist_differing_checks")


def main(folder, argv=()):
    folder = Path(folder).resolve()
    try:
        wall, cpu = run_flow(folder)
        fig = figures(folder)
        fig["flow_wall_s"], fig["flow_cpu_s"] = round(wall, 1), round(cpu, 1)
        reset, notes = reset_figures(folder)
        fig.update(reset)
    except FlowError as error:
        print(f"Error: flow: {error}")
        return 1
    print(f"# worst setup at the {fig['setup_worst_corner']} corner, worst hold at the "
          f"{fig['hold_worst_corner']} corner (5 % derate, the flow's extracted parasitics)")
    for note in notes:
        print(note)
    for name in ORDER:
        print(f"{name} = {fig[name]}")
    return 0
