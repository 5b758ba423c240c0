"""The corrector's ripple-filter pole over its loop crossover at seven corners, on the
extracted cells: `make dcc-loop`.

    python3 -m athalf.dccloopcorners     the seven corners, three at a time, then doc/dcc-loop.md

Outside CI (the specification, section Check: longer sweeps are make targets whose results
are recorded, failures too). The specification, section Build order, "The corrector": one RC
ripple filter "with its pole at least ten times the corrector bandwidth" (RATIO_MIN). The
bench is `python3 -m athalf.bench dccloop` (athalf/dccloopbench.py: dcc.filter_pole_mhz from
an .ac sweep, dcc.loop_tau_ns_P from the closed loop's small steps at P 40, 50 and 59 %,
dcc.loop_crossover_mhz the highest 1 / (2 pi tau), dcc.pole_over_crossover), run as
athalf.dcccorners runs the drawn corrector's bench: on the extractions
build/extracted/CELL.spice of the five cells (athalf.dcccorners.cells_text; the make target
runs `signoff extract` first), each corner's SIGNOFF_ variables set (dcccorners.corner_env),
no header and no seed (no mismatch), one ngspice of one thread, JOBS corners at once
(dcccorners.run_all). The corners (CORNERS): the specification's three (athalf.corners: tt,
ss_hot, ff_cold) and dcccorners' crossed four (ss_cold, ff_hot, sf, fs). The tank's drive is
the corner's own at the three (athalf.dccbench.TANK) and tt's at the four others.

doc/dcc-loop.md (a generated file: this module writes it) names the command, the tree
(athalf.corners.commit), the cells extracted, each corner with its wall time and exit, the
figures in one table with a line "at least 10" per corner, and under Failures every corner
whose bench printed an `Error` line, exited non-zero, printed no figure, left one of FIGURES
out or printed a ratio that its pole and crossover do not give. A corner counts as a pass
only with every figure printed, no failure and its ratio at least RATIO_MIN. The command
exits non-zero, after writing the file, when a corner failed or a ratio is under RATIO_MIN.
"""
import sys
from datetime import datetime, timezone

from . import corners, dccbench, dcccorners, extracorners, ngspice

ROOT = corners.ROOT
DOC = ROOT / "doc" / "dcc-loop.md"
WORK = ROOT / "build" / "dev" / "dcc-loop"
CORNERS = {**{n: corners.CORNERS[n] for n in ("tt", "ss_hot", "ff_cold")}, **dcccorners.CORNERS}
COMMAND = [sys.executable, "-m", "athalf.bench", "dccloop"]
JOBS = 3                 # ngspice runs at once
# The specification, section Build order, "The corrector": the filter's pole "at least ten
# times the corrector bandwidth"
RATIO_MIN = 10.0
POLE, CROSSOVER, RATIO = "dcc.filter_pole_mhz", "dcc.loop_crossover_mhz", "dcc.pole_over_crossover"
# The figures each corner must print, in the table's order
FIGURES = [POLE, "dcc.loop_tau_ns_40", "dcc.loop_tau_ns_50", "dcc.loop_tau_ns_59", CROSSOVER,
           RATIO]
# How far the printed ratio may sit from pole / crossover: their rounding (0.1 MHz, 0.01 MHz
# and 0.01) costs well under this
RATIO_AGREE = 0.01


def judge(lines, status):
    """(figures, failures) of one corner: athalf.dcccorners.judge's, then (when it found
    none) a failure for each of FIGURES not printed, and one for a ratio that is not the pole
    over the crossover (to RATIO_AGREE of it)."""
    figures, failed = dcccorners.judge(lines, status)
    if figures and not failed:
        failed += [f"{key} was not printed" for key in FIGURES if key not in figures]
    pole, cross, ratio = (figures.get(k) for k in (POLE, CROSSOVER, RATIO))
    if None not in (pole, cross, ratio):
        if not (pole > 0 and cross > 0):
            failed.append(f"{POLE} = {pole:g} and {CROSSOVER} = {cross:g}: not both positive")
        elif abs(ratio - pole / cross) > RATIO_AGREE * (pole / cross):
            failed.append(f"{RATIO} = {ratio:g} is not {POLE} / {CROSSOVER} = {pole / cross:.4g}")
    return figures, failed


def verdict(figures, failed):
    """The corner's "at least RATIO_MIN" cell: yes only with no failure and the ratio at or
    over RATIO_MIN; no when the ratio is under it; else why there is none."""
    ratio = figures.get(RATIO)
    if ratio is None:
        return "no figure"
    if failed:
        return "failed"
    return "yes" if ratio >= RATIO_MIN else "no"


def write_doc(records, tree, cells, path=DOC, when=None):
    """doc/dcc-loop.md from RECORDS ({corner: dcccorners.run_all's dict}); TREE the commit,
    CELLS the extracted cells. Returns (failures as 'corner: line', corners under RATIO_MIN)."""
    when = when or datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    names = list(records)
    judged = {n: judge(records[n]["lines"], records[n]["status"]) for n in names}
    verdicts = {n: verdict(*judged[n]) for n in names}
    under = [n for n in names if verdicts[n] == "no"]
    own = [n for n in names if n in dccbench.TANK]
    borrowed = [n for n in names if n not in dccbench.TANK]
    text = ["# The corrector's ripple-filter pole over its loop crossover",
            "",
            "Generated by `make dcc-loop` (`python3 -m athalf.dccloopcorners`, "
            "athalf/dccloopcorners.py); do not edit by hand. Outside CI: the specification, "
            "section Build order, \"The corrector\", asks for one RC ripple filter with its "
            f"pole at least ten times the corrector bandwidth (a ratio of {RATIO_MIN:g} or "
            "more). Each corner is one run of `python3 -m athalf.bench dccloop` "
            "(athalf/dccloopbench.py: the filter's pole from an .ac sweep, the lower of the two "
            "sides; the loop's time constant tau from a small step of the input duty, 1 %, at "
            "40, 50 and 59 %; the crossover 1 / (2 pi tau) at the fastest point), without "
            "mismatch, on the extracted cells as signoff simulates them. Every figure is from "
            "the extracted layout (capacitance) in ngspice.",
            "",
            "The tank's drive (athalf/dccbench.py, TANK) is the corner's own at "
            f"{', '.join(own) or 'no corner'} and tt's at {', '.join(borrowed) or 'no corner'} "
            "(TANK has the three signed-off corners only).",
            "",
            *dcccorners.run_lines(records, tree, cells, when, CORNERS),
            "", "## Pole, time constants, crossover and ratio", "",
            "| Figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names),
            *dcccorners.figure_rows(FIGURES, judged),
            f"| at least {RATIO_MIN:g} | " + " | ".join(verdicts[n] for n in names) + " |",
            ""]
    keys = []
    for n in names:
        keys += [k for k in judged[n][0] if k not in keys and k not in FIGURES]
    if keys:
        text += ["Other figures printed:", "",
                 "| Figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names),
                 *dcccorners.figure_rows(keys, judged), ""]
    missed = [f"{n}: {line}" for n in names for line in judged[n][1]]
    failed = [n for n in names if judged[n][1]]
    text += ["## Verdict", "",
             f"Ratio under {RATIO_MIN:g}: {', '.join(under) or 'none'}. "
             f"Corners failed (no verdict, below): {', '.join(failed) or 'none'}. "
             + ("Every corner holds the ratio." if not (under or failed) else
                "The command exits 1."), ""]
    extracorners.close_record(text, missed, path, "None: every corner's bench ran to its end "
                              "with no Error line and printed every figure.")
    return missed, under


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("Error: usage: python3 -m athalf.dccloopcorners")
        return 2
    tree, netlist, cells = dcccorners.prepare(WORK)
    records = dcccorners.run_all(list(CORNERS), netlist, WORK, JOBS, COMMAND, CORNERS)
    missed, under = write_doc(records, tree, cells)
    print("".join(f"Error: {m}\n" for m in missed)
          + "".join(f"Error: {n}: {RATIO} under {RATIO_MIN:g}\n" for n in under)
          + f"dcc_loop_failures = {len(missed)}\ndcc_loop_under = {len(under)}")
    return int(bool(missed or under))


if __name__ == "__main__":
    sys.exit(main())
