"""One deck, one folder, one thread: run ngspice in batch mode and read what it printed.

A run fails loudly: a missing ngspice, an ngspice error, a missing figure or a
missing data file raises NgspiceError, never a silent zero.
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import corners

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|"
                    r"Timestep too small|no such command|Unable to open input file|"
                    r"^Undefined parameter|Too (few|many) parameters for subcircuit|"
                    r"could not find a valid modelname", re.M)


class NgspiceError(RuntimeError):
    pass


def header_text(corner=None, seed=None):
    """The header that signoff hands a command bench, else the corner's own."""
    path = os.environ.get("SIGNOFF_HEADER")
    if path:
        return Path(path).read_text()
    return corners.header(corner or corners.current(), seed)


def netlist_text():
    """The cells that signoff hands a command bench, else the project's blocks/*.spice."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        return Path(path).read_text()
    return "\n".join(p.read_text() for p in sorted((corners.ROOT / "blocks").glob("*.spice")))


CONFIG = corners.ROOT / "signoff" / "athalf.toml"


def drawn_cells(config=CONFIG):
    """The cells that CONFIG (signoff/athalf.toml) gives a layout: every bench of it simulates
    their extraction, not their schematic. Raises NgspiceError when it can't be read."""
    import tomllib
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise NgspiceError(f"{config} can't be read: {error}") from None
    return tuple(c["name"] for c in data.get("cell", []) if c.get("layout"))


def extracted_netlist_text(root=corners.ROOT, config=CONFIG):
    """The cells as every bench of signoff/athalf.toml simulates them: blocks/*.spice, each
    drawn cell (drawn_cells) replaced by its extraction build/extracted/CELL.spice (`signoff
    extract signoff/athalf_dcc.toml CELL`, capacitance only: what signoff extracts). A
    missing extraction, or one that holds no subcircuit of its cell, raises NgspiceError."""
    drawn = drawn_cells(config)
    parts = []
    for path in sorted((Path(root) / "blocks").glob("*.spice")):
        if path.stem in drawn:
            path = Path(root) / "build" / "extracted" / f"{path.stem}.spice"
            if not path.is_file():
                raise NgspiceError(f"{path} is missing: `signoff extract signoff/athalf_dcc.toml "
                                   f"{' '.join(drawn)}` makes it")
        parts.append(path.read_text())
    text = "\n".join(parts)
    for cell in drawn:
        if not has_cell(text, cell):
            raise NgspiceError(f"the cells hold no subcircuit {cell}")
    return text


def extracted_cells(netlist):
    """The cells of NETLIST that are extractions (each opens with Magic's '* CELL, extracted
    by Magic' line before its .subckt), in the netlist's order."""
    return [m[1] for m in re.finditer(r"(?mi)^\*\s*(\w+), extracted by Magic\s*\n\s*\.subckt\s+(\1)\b",
                                      netlist)]


# d_cosim's own output delay: 1 ns unless set, which put every logic output 1 ns late on the
# analog side (athalf.logicbench's wrapper deck: bias_en at 151.07 ns without it, 150.07 ns
# with 1 ps, the clk edge at 150.05 ns). Every d_cosim instance takes it (cosim_model).
COSIM_DELAY = 1e-12


def cosim_model(name, so):
    """The .model line of a d_cosim instance NAME on the library SO, with its output delay
    COSIM_DELAY (d_cosim's default is 1 ns)."""
    return f'.model {name} d_cosim simulation="{so}" delay={COSIM_DELAY:g}'


def has_cell(netlist, name):
    """Whether NETLIST defines the subcircuit NAME."""
    return re.search(rf"^\s*\.subckt\s+{re.escape(name)}\b", netlist, re.M | re.I) is not None


def _spiceinit(folder):
    init = folder / ".spiceinit"
    init.write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n")
    return folder


def _prepared(deck, folder, name):
    """FOLDER/NAME.sp written with DECK, and the environment of one ngspice run on one thread:
    (folder, path, env); raises when ngspice is not on PATH."""
    if not shutil.which("ngspice"):
        raise NgspiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    # signoff points SPICE_USERINIT_DIR at its own .spiceinit (num_threads=1); else use ours.
    env.setdefault("SPICE_USERINIT_DIR", str(_spiceinit(folder)))
    return folder, path, env


def _checked(log, folder, name, path, code, strict=True):
    """(figures, LOG) of a finished run, LOG kept as FOLDER/NAME.log; raises on a non-zero
    exit CODE or (STRICT) any ngspice error message."""
    (folder / f"{name}.log").write_text(log)
    errors = [m.group(0) for m in _ERROR.finditer(log)]
    if code != 0 or (errors and strict):
        lines = [line for line in log.split("\n") if _ERROR.search(line)][:3]
        raise NgspiceError(f"{path}: exit {code}: {' | '.join(lines) or log[-300:]}")
    return figures(log), log


def run(deck, folder, name="run", strict=True):
    """Write DECK to FOLDER/NAME.sp, run it, and return (figures dict, log text).

    strict=False lets an error message that ngspice recovered from pass (the
    exit code must still be 0): only for a run whose result is a starting
    guess for another run, never for a run that makes a figure.

    A run has no limit in seconds: its length is set by the deck's own counts
    (stop time, step), and signoff's `minutes` of each bench is the only clock.
    """
    folder, path, env = _prepared(deck, folder, name)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True,
                          text=True)
    log = done.stdout + done.stderr
    return _checked(log, folder, name, path, done.returncode, strict)


def figures(log):
    """Every `name = number` line of a log (the last value of a name wins)."""
    found = {}
    for line in log.split("\n"):
        match = _VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def need(found, *names):
    """The named figures, or NgspiceError naming those that a run did not print."""
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise NgspiceError(f"the run printed no {', '.join(missing)}")
    return [found[n.lower()] for n in names]


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of COLUMNS vectors: returns time and a list of arrays.

    wrdata writes a (scale, value) pair of columns per vector; the scales must agree.
    """
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise NgspiceError(f"no data in {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise NgspiceError(f"{path} has {data.shape[1]} columns, not {2 * columns}")
    time = data[:, 0]
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def read_raw(path):
    """An ngspice rawfile of one real plot, as `write` makes it (binary, the default, or
    filetype=ascii): {name: array}."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise NgspiceError(f"no data in {path}")
    blob = path.read_bytes()
    cut = [blob.find(m) for m in (b"\nBinary:\n", b"\nValues:\n")]
    if max(cut) < 0:
        raise NgspiceError(f"{path} is not an ngspice rawfile (no Binary: or Values: line)")
    binary = cut[0] >= 0 and (cut[1] < 0 or cut[0] < cut[1])
    at = cut[0] if binary else cut[1]
    body = blob[at + len(b"\nBinary:\n" if binary else b"\nValues:\n"):]
    lines = blob[:at].decode("ascii", "replace").split("\n")
    head, names, k = {}, [], 0
    while k < len(lines) and lines[k].strip() != "Variables:":
        key, _, value = lines[k].partition(":")
        head[key.strip().lower()] = value.strip()
        k += 1
    try:
        count, points = int(head["no. variables"]), int(head["no. points"])
    except (KeyError, ValueError):
        raise NgspiceError(f"{path} is not an ngspice rawfile") from None
    if "complex" in head.get("flags", "") or k >= len(lines):
        raise NgspiceError(f"{path}: a real plot with its variables listed is expected")
    names = [line.split()[1] for line in lines[k + 1:] if line.strip()]
    if len(names) != count:
        raise NgspiceError(f"{path} lists {len(names)} variables, not {count}")
    if binary:
        if len(body) != 8 * points * count:
            raise NgspiceError(f"{path} holds {len(body)} bytes, not {points} points of {count}")
        rows = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        words = body.decode("ascii", "replace").split()
        if len(words) != points * (count + 1):
            raise NgspiceError(f"{path} holds {len(words)} numbers, not {points} points of {count}")
        try:
            table = np.array(words, dtype=float).reshape(points, count + 1)
        except ValueError:
            raise NgspiceError(f"{path} holds a value that is no number") from None
        if not np.array_equal(table[:, 0], np.arange(points)):
            raise NgspiceError(f"{path}: its points are not numbered 0 to {points - 1}")
        rows = table[:, 1:]
    if len(set(names)) != len(names) or not np.all(np.isfinite(rows)):
        raise NgspiceError(f"{path} names a vector twice or holds a NaN")
    return {name: np.array(rows[:, j]) for j, name in enumerate(names)}


def run_streaming(deck, folder, name, marker, report):
    """ngspice.run with its output read as it comes: each line of the log that matches the
    regular expression MARKER is handed to REPORT (the bench prints a progress line for it
    at once, so that a long run shows each point as it completes). Otherwise as
    ngspice.run, strict: a missing ngspice, a non-zero exit or an ngspice error message
    raises NgspiceError; returns (figures, log). ngspice's output is line-buffered through
    stdbuf where that exists (a pipe would otherwise hold the markers to the end)."""
    folder, path, env = _prepared(deck, folder, name)
    command = ["ngspice", "-b", path.name]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL", "-eL"] + command
    pattern = re.compile(marker)
    lines = []
    with subprocess.Popen(command, cwd=folder, env=env, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as proc:
        for line in proc.stdout:
            lines.append(line)
            if pattern.search(line):
                report(line.strip())
        code = proc.wait()
    return _checked("".join(lines), folder, name, path, code)


def rusage_counts(log):
    """Transient iterations, time points and analysis time (s) of each transient of LOG
    (ngspice's `rusage traniter tranpoints trantime`), as a list of three-tuples."""
    it = [int(x) for x in re.findall(r"^Transient iterations\s*=\s*(\d+)", log, re.M)]
    tp = [int(x) for x in re.findall(r"^Transient timepoints\s*=\s*(\d+)", log, re.M)]
    tm = [float(x) for x in re.findall(rf"^Transient analysis time\s*=\s*({NUMBER})",
                                       log, re.M)]
    if not (len(it) == len(tp) == len(tm)):
        raise NgspiceError("the log's rusage lines do not pair up")
    return list(zip(it, tp, tm))
