"""The drawn corrector's bench at four crossed corners, without mismatch: `make dcc-corners`.

    python3 -m athalf.dcccorners        the four corners, two at a time, then doc/dcc-corners.md

Outside CI (the specification, section Check: longer sweeps are make targets whose results
are recorded, failures too). The bench is the drawn corrector's configuration's own
(signoff/athalf_dcc.toml: `python3 -m athalf.bench dcc --row`, the row's nine inputs 40 to
60 %) on the cells as signoff simulates them there: the extractions build/extracted/CELL.spice
of the five cells (athalf.dccbench.CELLS; `signoff extract signoff/athalf_dcc.toml CELL`,
which the make target runs first), and nothing else. The corners (CORNERS):
    ss_cold, ff_hot   athalf.extracorners.EXTRA (ss 1.71 V -40 C res/cap high; ff 1.89 V
                      125 C low): each a signed-off corner with the other end of the
                      temperature range
    sf, fs            the kit's sf and fs sections at 1.8 V, 27 C, typical res and cap: the
                      two skews of nfet against pfet
Each runs as signoff runs a command bench outside a sample: SIGNOFF_CORNER, _PROCESS, _VDD,
_TEMP, _RES and _CAP set (athalf.corners.current() builds the corner, athalf.corners.header
its models), SIGNOFF_NETLIST the five extractions, SIGNOFF_DIR its own folder
(build/dev/dcc-corners/CORNER), no SIGNOFF_HEADER and no SIGNOFF_SEED (no mismatch), one
ngspice of one thread (athalf.ngspice's .spiceinit), two corners at once. The tank's drive
there is tt's (athalf.dccbench.TANK has the three signed-off corners only).

doc/dcc-corners.md (a generated file: this module writes it) names the command, the tree
(athalf.corners.commit), the cells extracted, each corner and its wall time, the chosen
figures in one table and every figure below; a corner whose bench printed an `Error` line,
exited non-zero or printed no figure is listed under Failures with its lines. The command
exits non-zero when any corner failed, after writing the file.
"""
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

from . import corners, dccbench, extracorners, ngspice

ROOT = corners.ROOT
DOC = ROOT / "doc" / "dcc-corners.md"
WORK = ROOT / "build" / "dev" / "dcc-corners"
CORNERS = {
    "ss_cold": extracorners.EXTRA["ss_cold"],
    "ff_hot": extracorners.EXTRA["ff_hot"],
    "sf": corners.Corner("sf", "sf", 1.8, 27.0),
    "fs": corners.Corner("fs", "fs", 1.8, 27.0),
}
COMMAND = [sys.executable, "-m", "athalf.bench", "dcc", "--row"]
JOBS = 2                 # ngspice runs at once
# The figures of the summary table, in its order (every figure is in the full table below it)
SUMMARY = ["duty_error_pct", "out_pct_40", "out_pct_50", "out_pct_60", "settle_pct",
           "cycle_duty_worst_pct", "duty_ripple_pct", "hold_leak_max_a", "dcc_power_uw",
           "bias_power_uw"]


def cells_text(root=ROOT):
    """The five cells' extractions (build/extracted/CELL.spice) joined, as signoff hands them to
    the drawn corrector's bench. NgspiceError when one is missing or is not Magic's
    extraction of its cell."""
    parts = []
    for cell in dccbench.CELLS:
        path = Path(root) / "build" / "extracted" / f"{cell}.spice"
        if not path.is_file():
            raise ngspice.NgspiceError(f"{path} is missing: `signoff extract "
                                       f"signoff/athalf_dcc.toml {' '.join(dccbench.CELLS)}` makes it")
        text = path.read_text()
        if ngspice.extracted_cells(text) != [cell]:
            raise ngspice.NgspiceError(f"{path} is not an extraction of {cell} alone")
        parts.append(text)
    return "\n".join(parts)


def corner_env(corner, netlist, folder, base=None):
    """The environment of one corner's bench: BASE (default os.environ) without any SIGNOFF_
    variable, then the corner's, SIGNOFF_NETLIST and SIGNOFF_DIR."""
    env = {k: v for k, v in (os.environ if base is None else base).items()
           if not k.startswith("SIGNOFF_")}
    env.update(SIGNOFF_CORNER=corner.name, SIGNOFF_PROCESS=corner.process,
               SIGNOFF_VDD=f"{corner.vdd:g}", SIGNOFF_TEMP=f"{corner.temp:g}",
               SIGNOFF_RES=corner.res, SIGNOFF_CAP=corner.cap,
               SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder))
    return env


def judge(lines, status):
    """(figures, failures) of one corner's printed LINES and exit STATUS: the figures as
    athalf.extracorners.parse reads them, the failures every line starting with Error, a
    non-zero exit without one, and a run that printed no figure."""
    figures = extracorners.parse(lines, "")
    failed = [line.strip() for line in lines if line.lstrip().startswith("Error")]
    if status != 0 and not failed:
        failed.append(f"the bench exited {status} with no Error line")
    if not figures and not failed:
        failed.append("the bench printed no figure")
    return figures, failed


def run_all(names, netlist, work=WORK, jobs=JOBS, command=COMMAND, table=None):
    """Each corner of NAMES (keys of TABLE, default CORNERS) through COMMAND, JOBS at a time:
    {name: dict(lines, status, seconds)}, each run's output also in WORK/NAME/command.log."""
    table = CORNERS if table is None else table
    def go(name):
        folder = Path(work) / name
        folder.mkdir(parents=True, exist_ok=True)
        start = time.monotonic()
        with open(folder / "command.log", "w") as log:
            status = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                    env=corner_env(table[name], netlist, folder)).returncode
        seconds = round(time.monotonic() - start, 1)
        print(f"# {name}: exit {status}, {seconds:.0f} s", flush=True)
        return name, dict(lines=(folder / "command.log").read_text().splitlines(),
                          status=status, seconds=seconds)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(go, names))


def _format(value):
    return f"{value:.6g}"


def run_lines(records, tree, cells, when, table=None):
    """A record's lines on its run: WHEN and TREE, the CELLS extracted, then a table of each
    corner of RECORDS (run_all's dict) with its process, vdd, temperature, res / cap (from
    TABLE, default CORNERS), wall time and exit."""
    table = CORNERS if table is None else table
    lines = [f"Run: {when}, tree {tree}.",
             "",
             "Cells extracted (build/extracted/CELL.spice, `signoff extract "
             f"signoff/athalf_dcc.toml`): {', '.join(cells)}.",
             "",
             "| Corner | Process | vdd (V) | Temperature (C) | res / cap | Wall time (s) | Exit |",
             "|---|---|---|---|---|---|---|"]
    for n in records:
        c = table[n]
        lines.append(f"| {n} | {c.process} | {c.vdd:g} | {c.temp:g} | {c.res} / {c.cap} | "
                     f"{records[n]['seconds']:.0f} | {records[n]['status']} |")
    return lines


def figure_rows(keys, judged):
    """One table row for each figure of KEYS, a column for each corner of JUDGED ({corner:
    judge's (figures, failures)}); 'not printed' where a corner has no such figure."""
    rows = []
    for key in keys:
        cells_ = [_format(judged[n][0][key]) if key in judged[n][0] else "not printed"
                  for n in judged]
        rows.append(f"| {key} | " + " | ".join(cells_) + " |")
    return rows


def write_doc(records, tree, cells, path=DOC, when=None):
    """doc/dcc-corners.md from RECORDS ({corner: run_all's dict}); TREE the commit, CELLS
    the extracted cells. Returns the failures as 'corner: line'."""
    when = when or datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    names = list(records)
    judged = {n: judge(records[n]["lines"], records[n]["status"]) for n in names}
    text = ["# The drawn corrector at crossed corners",
            "",
            "Generated by `make dcc-corners` (`python3 -m athalf.dcccorners`, "
            "athalf/dcccorners.py); do not edit by hand. Outside CI: the sign-off holds the "
            "duty row at tt, ss_hot and ff_cold; these corners cross the process corners with "
            "the other end of the temperature range (ss_cold, ff_hot) and skew nfet against "
            "pfet (sf, fs). Each is one run of the drawn corrector's bench, `python3 -m "
            "athalf.bench dcc --row` (the row's inputs 40 to 60 %), without mismatch, on the "
            "extracted cells as signoff simulates them; the tank's drive is tt's at every "
            "corner (athalf/dccbench.py, TANK). Every figure is from the extracted layout "
            "(capacitance) in ngspice.",
            "",
            *run_lines(records, tree, cells, when)]
    text += ["", "## Summary", "",
             "duty_error_pct is the row's figure (the largest |corrected duty - 50| over 40 to "
             f"60 %; the row's limit {dccbench.TOL:g} %); settle_pct and hold_leak_max_a are "
             f"gated by the bench (an Error over {dccbench.SETTLE_LIMIT_PCT:g} % and "
             f"{dccbench.HOLD_LEAK_LIMIT_A:g} A).", "",
             "| Figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    text += figure_rows(SUMMARY, judged)
    within = []
    for n in names:
        err = judged[n][0].get("duty_error_pct")
        within.append("no figure" if err is None else ("yes" if err <= dccbench.TOL else "no"))
    text.append(f"| within {dccbench.TOL:g} % | " + " | ".join(within) + " |")
    text += ["", "## Every figure", "",
             "| Figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    keys = []
    for n in names:
        keys += [k for k in judged[n][0] if k not in keys]
    text += figure_rows(keys, judged)
    missed = [f"{n}: {line}" for n in names for line in judged[n][1]]
    return extracorners.close_record(text + [""], missed, path, "None: every corner's bench "
                                     "ran to its end with no Error line.")


def prepare(work):
    """(tree, netlist, cells) before a record's runs: the tree's commit (taken first, before
    the run writes anything), WORK/cells.spice written with cells_text, and the cells in it."""
    tree = corners.commit()
    Path(work).mkdir(parents=True, exist_ok=True)
    netlist = Path(work) / "cells.spice"
    text = cells_text()
    netlist.write_text(text)
    return tree, netlist, ngspice.extracted_cells(text)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("Error: usage: python3 -m athalf.dcccorners")
        return 2
    tree, netlist, cells = prepare(WORK)
    records = run_all(list(CORNERS), netlist)
    missed = write_doc(records, tree, cells)
    print("".join(f"Error: {m}\n" for m in missed) + f"dcc_corners_failures = {len(missed)}")
    return int(bool(missed))


if __name__ == "__main__":
    sys.exit(main())
