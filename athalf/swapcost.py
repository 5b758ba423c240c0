"""The cost of a bench's deck with one block's netlist swapped in: ngspice's own counts.

    python3 -m athalf.swapcost loop DECK NETLIST FOLDER [NAME]
    python3 -m athalf.swapcost dcc DECK NETLIST FOLDER [NAME]

DECK is a deck as a bench wrote it under build/signoff/ (the loop bench's closed-loop deck
loop.sp, written without its .control block by loopbench.Session; the dcc bench's dcc.sp);
NETLIST holds one `.subckt bias ... .ends` (an extraction, or the schematic's blocks/bias.spice),
which takes the place of the deck's own (swap_subckt). `loop` cuts the deck to a transient of
LOOP_SLICE from t = 0 (loop_slice: the same options, the deck's own step), `dcc` to its
corrected run's first point (dcc_point). The cut deck runs once in FOLDER/NAME.sp, one ngspice
on one thread (athalf.ngspice.run, strict: any error line or a non-zero exit raises), and the
line printed gives the deck's MOSFETs (deck_mosfets) and ngspice's own rusage at the run's end
(rusage: its analysis time, time points, Newton iterations) beside the process's CPU seconds
(the children's rusage: user and system). ngspice 45 here times its analyses by the clock on
the wall, not by CPU (its analysis time came out above the process's CPU on a loaded machine),
so the CPU figure is the process's. Run one at a time: both move with the machine's load.
"""
import re
import resource
import sys
from pathlib import Path

from . import loopbench, ngspice

LOOP_SLICE = 30e-9          # s: the loop deck's transient, from t = 0
RUSAGE = {"analysis_s": "Total analysis time (seconds)", "tran_s": "Transient analysis time",
          "timepoints": "Transient timepoints", "iterations": "Transient iterations",
          "rejected": "Rejected timepoints"}


class SwapError(ValueError):
    pass


def swap_subckt(text, netlist, name="bias"):
    """TEXT with its one `.subckt NAME ... .ends` block replaced by NETLIST's one."""
    pattern = re.compile(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*$")
    new = pattern.findall(netlist)
    if len(new) != 1:
        raise SwapError(f"the netlist holds {len(new)} subcircuits {name}, not 1")
    out, n = pattern.subn(lambda m: new[0], text)
    if n != 1:
        raise SwapError(f"the deck holds {n} subcircuits {name}, not 1")
    return out


def _before_end(text):
    """TEXT cut at its final `.end` line (raises when it has none)."""
    ends = list(re.finditer(r"(?im)^\.end[ \t]*$", text))
    if not ends:
        raise SwapError("the deck has no .end line")
    return text[:ends[-1].start()]


def loop_slice(text, t_stop=LOOP_SLICE):
    """The loop bench's closed-loop deck (no .control block, one .tran of {tmax} {tstop})
    run from t = 0 to T_STOP (a last .param tstop wins) with rusage at its end."""
    if re.search(r"(?im)^\.control\b", text):
        raise SwapError("the loop deck has a .control block: give the deck the bench ran")
    trans = re.findall(r"(?im)^\.tran\s+(.*)$", text)
    if len(trans) != 1 or "{tstop}" not in trans[0].replace(" ", ""):
        raise SwapError(f"the loop deck needs one .tran to {{tstop}}, not {trans!r}")
    return (_before_end(text) + f".param tstop={t_stop:.6g}\n"
            ".control\nrun\nrusage all\n.endc\n.end\n")


def dcc_point(text):
    """The dcc bench's deck cut to its corrected run's first point: the deck ahead of its
    .control block, then the control lines of the corrected run (after the uncorrected run's
    `destroy all`) to `echo dcc corrected point 0 done`, then rusage."""
    head, sep, control = text.partition("\n.control\n")
    if not sep:
        raise SwapError("the dcc deck has no .control block")
    lines = control.split("\n")
    starts = [k for k, line in enumerate(lines) if line.strip() == "destroy all"]
    ends = [k for k, line in enumerate(lines) if line.strip() == "echo dcc corrected point 0 done"]
    if not starts or len(ends) != 1 or ends[0] < starts[0]:
        raise SwapError("the dcc deck's control block has no corrected run after an uncorrected one")
    body = lines[starts[0] + 1:ends[0] + 1]
    if sum(line.startswith("tran ") for line in body) != 1:
        raise SwapError("the dcc deck's corrected point holds no single tran")
    return head + "\n.control\n" + "\n".join(body) + "\nrusage all\n.endc\n.end\n"


def _inlined(text):
    """TEXT with each `.include` of a file outside the kit (no libs.tech in its path) put in."""
    def put(m):
        path = m[1].strip("\"'")
        return m[0] if "libs.tech" in path else Path(path).read_text()
    return re.sub(r"(?im)^\.include\s+(\S+)\s*$", put, text)


def deck_mosfets(text):
    """The MOSFETs of a deck: those of each top-level X instance's subcircuit
    (loopbench.mosfets), the project's own included netlists put in."""
    text = _inlined(text)
    cells, depth = [], 0
    for line in re.sub(r"\n\+", " ", text).split("\n"):
        words = line.split(";", 1)[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            depth += 1
        elif head == ".ends":
            depth -= 1
        elif depth == 0 and head.startswith("x"):
            cells.append([w for w in words if "=" not in w][-1])
    if not cells:
        raise SwapError("the deck has no instance at its top level")
    return sum(loopbench.mosfets(text, cell) for cell in cells)


def rusage(log):
    """ngspice's counts at the run's end (the last `rusage all` of LOG): RUSAGE's keys; a
    count that it did not print raises SwapError."""
    out = {}
    for key, label in RUSAGE.items():
        found = re.findall(rf"(?m)^{re.escape(label)}\s*=\s*({ngspice.NUMBER})\s*$", log)
        if not found:
            raise SwapError(f"the run printed no {label!r}")
        out[key] = float(found[-1])
    return out


CUTS = {"loop": loop_slice, "dcc": dcc_point}


def main(argv):
    if len(argv) not in (4, 5) or argv[0] not in CUTS:
        print(__doc__.split("\n\n")[1])
        return 2
    kind, deck, netlist, folder = argv[:4]
    name = argv[4] if len(argv) == 5 else f"{kind}_{Path(netlist).stem}"
    text = CUTS[kind](swap_subckt(Path(deck).read_text(), Path(netlist).read_text()))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    _, log = ngspice.run(text, folder, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    counts = rusage(log)
    process = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{name}: mosfets {deck_mosfets(text)}, process CPU {process:.2f} s, ngspice's analysis "
          f"time {counts['analysis_s']:.2f} s (transient {counts['tran_s']:.2f} s), time points {counts['timepoints']:.0f} "
          f"({counts['rejected']:.0f} rejected), iterations {counts['iterations']:.0f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
