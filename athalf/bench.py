"""The command benches that signoff runs: `python3 -m athalf.bench NAME [--plot]`.

Each bench reads the corner's header ($SIGNOFF_HEADER) and the cells
($SIGNOFF_NETLIST), runs its decks in $SIGNOFF_DIR, prints `name = value`
lines, and exits non-zero when a simulation fails or a figure can't be made.
Benches share no results: each one measures all that it needs.

With --plot (doc/*.png), outside signoff, a bench runs on the cells that signoff's benches
simulate: blocks/*.spice with the drawn cells' extractions (athalf.ngspice.
extracted_netlist_text, build/extracted/; `make plots` extracts them first), written to
the run folder as cells.spice and handed on as $SIGNOFF_NETLIST, so that every deck of
the run reads them; the plot's label names them (athalf.runlabel).
"""
import importlib
import os
import sys
import tempfile
from pathlib import Path

BENCHES = {"vco": "athalf.vcobench", "loop": "athalf.loopbench", "dcc": "athalf.dccbench",
           "dccloop": "athalf.dccloopbench",
           "model": "athalf.modelbench", "ends": "athalf.endsbench", "budget": "athalf.budget",
           "logic": "athalf.logicbench", "reset": "athalf.resetbench", "flow": "athalf.flowbench"}


def folder(name):
    """The run folder: signoff's $SIGNOFF_DIR, else one under build/dev."""
    path = os.environ.get("SIGNOFF_DIR")
    if path:
        return Path(path)
    from .corners import ROOT, current
    path = ROOT / "build" / "dev" / name / current().name
    path.mkdir(parents=True, exist_ok=True)
    return path


def plot_cells(run):
    """RUN/cells.spice: the cells as signoff's benches simulate them (the drawn cells
    extracted), set as $SIGNOFF_NETLIST for this process and the runs it starts."""
    from .ngspice import extracted_netlist_text
    path = Path(run) / "cells.spice"
    path.write_text(extracted_netlist_text())
    os.environ["SIGNOFF_NETLIST"] = str(path)
    return path


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES:
        print(f"Error: usage: python3 -m athalf.bench {{{'|'.join(BENCHES)}}} [--plot]", file=sys.stderr)
        return 2
    module = importlib.import_module(BENCHES[argv[0]])
    try:
        run = folder(argv[0])
        if "--plot" in argv[1:] and not os.environ.get("SIGNOFF_NETLIST"):
            plot_cells(run)
        return module.main(run, argv[1:]) or 0
    except Exception as error:  # a bench that can't make its figures voids the run
        print(f"Error: bench {argv[0]}: {type(error).__name__}: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
