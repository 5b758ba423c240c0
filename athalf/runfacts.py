"""What one CI run left in build/, read for the documents (athalf/datasheet.py, athalf/readme.py).

- build/ci-run.txt, the record that .ci/run writes: the commit of the tree that it ran
  (`git rev-parse HEAD`), how many tracked files differed from that commit when it started, the
  machine's cores, and at its end its wall seconds, CPU-minutes and exit status. Only the
  documents read it: nothing that gates CI depends on it.
- build/ci-NAME.log, each configuration's `signoff run` output: its last line is signoff's
  verdict (SIGNOFF PASS, OPEN or FAIL).
- build/signoff/NAME/spec/values.csv (each row's figure at each corner, temperature point and
  sample) and each bench's command.log (every `name = number` line that the bench printed, and
  for a voided run its `Error` line).

signoff names a point of a row's `at` and a mismatch sample in values.csv as 'CORNER', 'CORNER
temp=T', 'CORNER sample N' or 'CORNER temp=T sample N', and its run folder as the same words
with each character other than a letter, digit, '.', '+' or '-' made '_' (tt_temp_-40,
tt_sample_4, tt_temp_-40_sample_4); where_label reads both forms.

Every reader fails (RunError) on a missing file, a garbled line or a figure that is not there:
a document is never written from part of a run, nor from a run that names no commit.
"""
import csv
import math
import re
import tomllib
from pathlib import Path

from . import corners

RECORD = "ci-run.txt"
# The keys of build/ci-run.txt; commit is 40 hex digits, the rest are numbers.
RECORD_KEYS = ("commit", "tracked_changes", "cores", "wall_s", "cpu_minutes", "exit_status")
# CI's own bars, as the heading of signoff/pending's CI rows names them (tests/test_runfacts.py
# holds them equal to that heading).
CI_WALL_BAR_MINUTES = 35
CI_CPU_BAR_MINUTES = 120
VERDICTS = ("SIGNOFF PASS", "SIGNOFF OPEN", "SIGNOFF FAIL")

_FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
_CORNER = r"(tt|ss_hot|ff_cold)"
_TEMP = r"(-?[0-9]+(?:\.[0-9]+)?)"
# A run folder's name (spec/BENCH/WHERE) and values.csv's WHERE, as signoff writes them.
_WHERE = re.compile(rf"^{_CORNER}(?:_temp_{_TEMP})?(?:_sample_([0-9]+))?$")
_PLACE = re.compile(rf"^{_CORNER}(?: temp={_TEMP})?(?: sample ([0-9]+))?$")
# A line that a bench prints when it cannot make its figures (athalf/bench.py: `Error: bench
# NAME: ...`): its run voided.
_VOID = re.compile(r"^Error:.*$", re.M)


class RunError(RuntimeError):
    pass


def limits(path):
    """The rows of a limits file (signoff/NAME.limits.toml): its [[spec]] entries."""
    return tomllib.loads(Path(path).read_text())["spec"]


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{what}: {text!r} is not a number") from None
    return value


def read_record(build):
    """build/ci-run.txt under BUILD as a dict: commit (40 hex digits) and the other RECORD_KEYS
    as numbers. Missing, garbled, incomplete (a CI that stopped before its end writes no cost
    lines) or from a tree that differed from its commit: RunError."""
    path = Path(build) / RECORD
    if not path.is_file():
        raise RunError(f"{path} is missing: the documents are made from the build/ of one .ci/run")
    record = {}
    for k, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        match = re.match(r"^([a-z_]+) = (\S+)$", line.strip())
        if not match or match.group(1) not in RECORD_KEYS or match.group(1) in record:
            raise RunError(f"{path}:{k}: garbled line {line!r}")
        key, text = match.groups()
        if key == "commit":
            if not re.fullmatch(r"[0-9a-f]{40}", text):
                raise RunError(f"{path}:{k}: commit {text!r} is not 40 hex digits")
            record[key] = text
        else:
            record[key] = number(text, f"{path}:{k}")
    missing = [key for key in RECORD_KEYS if key not in record]
    if missing:
        raise RunError(f"{path} lacks {', '.join(missing)} (a CI run that did not reach its end?)")
    if record["tracked_changes"] != 0:
        raise RunError(f"{path}: the run's tree had {record['tracked_changes']:.0f} tracked files "
                       f"changed from commit {record['commit'][:7]}, so its figures name no commit")
    if record["cores"] < 1 or record["wall_s"] <= 0 or record["cpu_minutes"] <= 0:
        raise RunError(f"{path}: cores, wall_s and cpu_minutes must be positive")
    return record


def run_label(record):
    """The words that name the run: its commit, short."""
    return f"the clean-clone CI run (.ci/run) of commit {record['commit'][:7]}"


def verdict(build, name):
    """signoff's verdict on configuration NAME: the first words of the last line of
    build/ci-NAME.log, SIGNOFF PASS, OPEN or FAIL."""
    path = Path(build) / f"ci-{name}.log"
    if not path.is_file():
        raise RunError(f"{path} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    last = lines[-1] if lines else ""
    for word in VERDICTS:
        if last.startswith(word):
            return word
    raise RunError(f"{path} ends with {last!r}, not signoff's verdict")


def cost_text(record):
    """One sentence on CI's cost in the run of RECORD against its bars."""
    wall_min = record["wall_s"] / 60
    cpu = record["cpu_minutes"]
    met = lambda ok: "met" if ok else "missed"
    return (f"CI took {record['wall_s']:.0f} s ({wall_min:.1f} minutes) of wall time and {cpu:.1f} "
            f"CPU-minutes (the user and system time of every process that it started, as .ci/run "
            f"prints it) on {record['cores']:.0f} cores, against its bars of "
            f"{CI_WALL_BAR_MINUTES} minutes and {CI_CPU_BAR_MINUTES} CPU-minutes: the wall bar "
            f"{met(wall_min <= CI_WALL_BAR_MINUTES)}, the CPU bar {met(cpu <= CI_CPU_BAR_MINUTES)}; "
            f"it exited with status {record['exit_status']:.0f}.")


def read_values(path):
    """values.csv at PATH: a list of (row, where, value, unit). WHERE is a place as signoff
    writes it ('tt', 'tt temp=-40', 'tt sample 4'; where_label reads it)."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or header[:4] != ["row", "where", "value", "unit"]:
            raise RunError(f"{path}: header {header!r}, not row,where,value,unit,...")
        rows = []
        for k, line in enumerate(reader, start=2):
            if len(line) < 4 or not line[0] or not line[1]:
                raise RunError(f"{path}:{k}: garbled line {line!r}")
            value = None if line[2] == "" else number(line[2], f"{path}:{k}")
            rows.append((line[0], line[1], value, line[3]))
    if not rows:
        raise RunError(f"{path} holds no figure")
    return rows


def parse_log(text, what):
    """The `name = number` figures of one command.log (a dict). A line that has the shape of a
    figure but whose value is not a number fails; comments and other lines are passed over."""
    figures = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match:
            figures[match.group(1)] = number(match.group(2), f"{what}: {line!r}")
    return figures


def _runs(spec):
    """(bench, where, path) of each command.log under SPEC (build/signoff/NAME/spec). WHERE is
    the run folder's name ('tt', 'tt_temp_-40', 'tt_sample_4'); a bench with no corner stands
    at 'tt', where signoff run puts it (signoff sim writes its log at spec/BENCH/command.log,
    taken as 'tt' too). A folder whose name is no place is a bench's own, not a run's."""
    spec = Path(spec)
    if not spec.is_dir():
        raise RunError(f"{spec} is missing")
    found = []
    for log in sorted(spec.glob("*/command.log")) + sorted(spec.glob("*/*/command.log")):
        rel = log.relative_to(spec).parts
        bench, where = rel[0], (rel[1] if len(rel) == 3 else "tt")
        if _WHERE.match(where):
            found.append((bench, where, log))
    if not found:
        raise RunError(f"{spec} holds no command.log")
    return found


def read_logs(spec):
    """{bench: {where: figures}} from the command.log files under SPEC (build/signoff/NAME/spec),
    WHERE as _runs gives it. A voided run's log is there too, with the figures that it printed
    before its error (read_voided gives the error)."""
    logs = {}
    for bench, where, log in _runs(spec):
        logs.setdefault(bench, {})[where] = parse_log(log.read_text(errors="replace"), str(log))
    return logs


def void_line(text):
    """The first line of a command.log's TEXT that starts with 'Error:' (the run voided), or
    None."""
    match = _VOID.search(text)
    return match.group(0).strip() if match else None


def read_voided(spec):
    """{bench: {where: error line}} for each run under SPEC whose command.log holds an 'Error:'
    line: a voided run, whose figures signoff does not take."""
    voided = {}
    for bench, where, log in _runs(spec):
        line = void_line(log.read_text(errors="replace"))
        if line is not None:
            voided.setdefault(bench, {})[where] = line
    return voided


def figure(logs, bench, where, name):
    try:
        return logs[bench][where][name]
    except KeyError:
        raise RunError(f"bench {bench} at {where or 'no corner'} printed no {name}") from None


def where_label(where):
    """A place as (corner, temperature in C or None, sample or None): values.csv's WHERE ('tt',
    'tt temp=-40', 'tt sample 4', 'tt temp=-40 sample 4') or a run folder's ('tt_temp_-40',
    'tt_sample_4', 'tt_temp_-40_sample_4'). Any other text fails."""
    match = _PLACE.match(where) or _WHERE.match(where)
    if not match:
        raise RunError(f"unknown place {where!r}")
    corner, temp, sample = match.groups()
    return corner, (float(temp) if temp is not None else None), (int(sample) if sample else None)


def place_text(corner, temp=None, sample=None):
    """A place in the documents' words: 'ss_hot', 'ss_hot sample 4', 'ss_hot, 27 C',
    'ss_hot, 27 C, sample 4'."""
    words = corner + (f", {temp:g} C" if temp is not None else "")
    if sample is not None:
        words += (", " if temp is not None else " ") + f"sample {sample}"
    return words


def run_folder(runs, corner, temp=None, sample=None):
    """The key of RUNS (one bench's {where: ...}, keyed by run folder) whose place is
    (CORNER, TEMP, SAMPLE); none fails."""
    for where in runs:
        if where_label(where) == (corner, temp, sample):
            return where
    raise RunError(f"no run at {place_text(corner, temp, sample)} left a command.log")


def samples(values, name):
    """Row NAME's figures in VALUES that have a mismatch sample: {corner: {sample: value}}.
    None when the row has none; a sample with no figure, and a sample at a temperature point
    (which {corner: {sample}} cannot hold), fail."""
    found = {}
    for row, where, value, _ in values:
        if row != name:
            continue
        corner, temp, sample = where_label(where)
        if sample is None:
            continue
        if temp is not None:
            raise RunError(f"row {name} has samples at temperature points ({where}), which "
                           f"its figures by corner and sample cannot hold")
        if value is None:
            raise RunError(f"row {name} at {where} has no figure")
        found.setdefault(corner, {})[sample] = value
    return found or None


def duty_facts(values, row):
    """The duty row (ROW, its limits' entry: a 'max') over its mismatch samples in VALUES: a
    dict with each corner's {sample: value}, the worst (value, corner, sample), the count over
    the limit and the count of samples. A row with no sample fails."""
    found = samples(values, row["name"])
    if not found:
        raise RunError(f"row {row['name']} has no mismatch sample in values.csv")
    entries = [(v, c, s) for c, by in found.items() for s, v in by.items()]
    worst = max(entries, key=lambda e: e[0])
    return {"corners": found, "worst": worst, "over": sum(1 for e in entries if e[0] > row["max"]),
            "count": len(entries), "limit": row["max"]}


def duty_text(facts):
    """The duty row's figures in words: worst, count over, each corner's samples, and what
    the samples are (signoff runs sample k with seed k at every corner)."""
    value, corner, sample = facts["worst"]
    corners = facts["corners"]
    per = sorted({len(by) for by in corners.values()})
    listed = "; ".join(f"{c} " + " / ".join(f"{by[s]:.3f}" for s in sorted(by))
                       for c, by in corners.items())
    numbers = sorted({s for by in corners.values() for s in by})
    return (f"worst {value:.3f} % at {corner} sample {sample} against {facts['limit']:g} %, "
            f"{facts['over']} of the {facts['count']} samples over {facts['limit']:g} % "
            f"({listed} %, samples {numbers[0]} to {numbers[-1]}). signoff runs sample k with "
            f"mismatch seed k at every corner, so the {facts['count']} samples are "
            f"{'/'.join(str(n) for n in per)} mismatch draws, each seen at the {len(corners)} "
            f"corners, not {facts['count']} independent draws")


def pending_keys(text):
    """signoff/pending's keys (its rows' first words), in order."""
    return [line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith("#")]


# Rows judged at temperature points (`at = {temp = [...]}` in the limits). signoff writes such a
# row's value only when every point gave one; the documents give the points from the bench's
# logs, each judged against the row's limits.
TEMPERATURE_TITLE = "Row 3 at each temperature (model bench)"   # the datasheet's table of them
NUMBER_WORDS = ("no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten",
                "eleven", "twelve")


def row_points(row):
    """The (corner, temperature) points at which ROW (its limits' entry) is judged: each of its
    corners by each temperature of its `at`. A row with no `at` temperature fails."""
    temps = row.get("at", {}).get("temp")
    if temps is None or temps == []:
        raise RunError(f"row {row['name']} has no at.temp in the limits, so no temperature points")
    temps = temps if isinstance(temps, list) else [temps]
    return [(c, float(t)) for c in row.get("corners", tuple(corners.CORNERS)) for t in temps]


def point_figures(logs, voided, row):
    """ROW's figure at each of its temperature points, from its bench's logs (read_logs) and
    voided runs (read_voided): [(corner, temperature, value)], value None where the run voided.
    A point that left no log, and a finished run that lacks the figure, fail."""
    bench, name = row["figure"].split(".", 1)
    runs, void = logs.get(bench, {}), voided.get(bench, {})
    out = []
    for corner, temp in row_points(row):
        where = run_folder(runs, corner, temp)
        out.append((corner, temp, None if where in void else figure(logs, bench, where, name)))
    return out


def point_place(corner, temp):
    """A temperature point of one of the limits' corners in words: 'slow transistors, 1.71 V,
    27 °C' (the corner's process and supply, at TEMP)."""
    known = corners.CORNERS.get(corner)
    if known is None:
        raise RunError(f"unknown corner {corner!r}")
    return crossed_place({"process": known.process, "vdd": known.vdd, "temp": temp})


def margin(value, row):
    """How far VALUE lies inside ROW's limits (negative: outside), in the row's unit: the
    smaller of value - min and max - value; None where the row has no limit."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides) if sides else None


def limit_margin(value, row):
    """margin, for a row that must have a limit: one with none fails."""
    m = margin(value, row)
    if m is None:
        raise RunError(f"row {row['name']} has no limit to judge its points against")
    return m


def and_words(items):
    """ITEMS in words: 'a', 'a and b', 'a, b and c'."""
    items = list(items)
    return ", ".join(items[:-1]) + " and " + items[-1] if len(items) > 1 else "".join(items)


def count_words(n):
    return NUMBER_WORDS[n] if n < len(NUMBER_WORDS) else str(n)


def judged_points(row, points):
    """POINTS (point_figures) against ROW's limits: (missed, met, void), the first two lists of
    (corner, temperature, value), the last of (corner, temperature). A row with no limit fails."""
    gave = [p for p in points if p[2] is not None]
    missed = [p for p in gave if limit_margin(p[2], row) < 0]
    met = [p for p in gave if limit_margin(p[2], row) >= 0]
    return missed, met, [(c, t) for c, t, v in points if v is None]


def limit_crossed(value, row):
    """The limit of ROW that VALUE (outside it) crosses, in words: 'at least 3', 'at most 6'."""
    return f"at least {row['min']:g}" if "min" in row and value < row["min"] else f"at most {row['max']:g}"


def points_text(row, points, digits=2):
    """ROW judged at POINTS (point_figures) in words: each point outside its limits with its
    figure and the limit it crosses, how many met (with the one nearest a limit when none
    missed), and the points that gave no figure. A row with no limit fails."""
    unit = row.get("unit", "")
    shown = lambda v: f"{v:.{digits}f} {unit}".strip()
    missed, met, void = judged_points(row, points)
    parts = []
    if missed:
        parts.append("missed: " + "; ".join(f"{shown(v)} at {point_place(c, t)}, against {limit_crossed(v, row)}"
                                            for c, t, v in missed))
    if met:
        if len(met) == 1:
            what = f"one {'other ' if missed else ''}point that gave a figure"
        else:
            what = f"{'other ' if missed else ''}{count_words(len(met))} points that gave figures"
        if missed:
            parts.append(f"met at the {what}")
        else:
            c, t, v = min(met, key=lambda p: limit_margin(p[2], row))
            near = ("least" if "max" not in row else "most" if "min" not in row else "nearest a limit")
            parts.append(f"met at the {what} ({near} {shown(v)} at {point_place(c, t)})")
    if void:
        parts.append("no figure at " + and_words(point_place(c, t) for c, t in void))
    return "; ".join(parts)


PROCESS_WORDS = {"ss": "slow transistors", "ff": "fast transistors", "tt": "typical transistors",
                 "sf": "slow nfet and fast pfet", "fs": "fast nfet and slow pfet"}


def section(text, heading, what):
    """The lines of TEXT's section HEADING (a '## ' line) up to the next '## ' heading."""
    lines = text.splitlines()
    try:
        k = lines.index(f"## {heading}")
    except ValueError:
        raise RunError(f"{what} has no section {heading!r}") from None
    out = []
    for line in lines[k + 1:]:
        if line.startswith("## "):
            break
        out.append(line)
    return out


def table_lines(lines):
    """The lines of the first markdown table in LINES, as they stand."""
    out = []
    for line in lines:
        if line.startswith("|"):
            out.append(line)
        elif out:
            break
    return out


def first_table(lines, what):
    """The first markdown table in LINES: a list of rows, each a list of its cells' text."""
    rows = []
    for line in table_lines(lines):
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if not all(set(c) <= set("-: ") for c in cells):
            rows.append(cells)
    if len(rows) < 2:
        raise RunError(f"{what} holds no table")
    return rows


def table_figures(rows, what):
    """{row name: {column header: number or None}} of a table whose first column names
    the figure; an empty cell or 'not printed' is None, any other text must be a number."""
    header = rows[0]
    out = {}
    for row in rows[1:]:
        out[row[0]] = {}
        for head, cell in zip(header[1:], row[1:]):
            out[row[0]][head] = (None if cell in ("", "not printed")
                                 else number(cell, f"{what}: {row[0]} at {head}"))
    return out


def line_starting(lines, prefix, what):
    for line in lines:
        if line.startswith(prefix):
            return line
    raise RunError(f"{what} has no line starting {prefix!r}")


def crossed_duty(text, corner="ss_cold", what="doc/dcc-corners.md"):
    """The drawn corrector's duty at a crossed corner from the record TEXT that `make
    dcc-corners` writes (doc/dcc-corners.md): a dict with value (its duty_error_pct, %), process,
    vdd (V), temp (C), run (the record's 'Run:' date) and tree (the commit it names). A missing
    line, corner or figure, a run of that corner that did not exit 0, or a garbled number fails
    (RunError)."""
    run = re.search(r"^Run: (.+?), tree ([0-9a-f]{7,40}(?:\+changes)?)\.\s*$", text, re.M)
    if not run:
        raise RunError(f"{what} has no 'Run: DATE, tree COMMIT.' line")
    table = first_table(text.splitlines(), what)        # the corners: the record's first table
    rows = {row[0]: dict(zip(table[0], row)) for row in table[1:]}
    if corner not in rows:
        raise RunError(f"{what} lists no corner {corner}")
    row = rows[corner]
    try:
        process, vdd, temp, exit_code = (row[k] for k in ("Process", "vdd (V)", "Temperature (C)", "Exit"))
    except KeyError as missing:
        raise RunError(f"{what}'s corner table has no column {missing}") from None
    if exit_code != "0":
        raise RunError(f"{what}: the run at {corner} exited {exit_code}")
    summary = first_table(section(text, "Summary", what), what)
    figures = {row[0]: dict(zip(summary[0], row)) for row in summary[1:]}
    cell = figures.get("duty_error_pct", {}).get(corner)
    if cell is None:
        raise RunError(f"{what}'s summary table gives no duty_error_pct at {corner}")
    value = number(cell, f"{what}'s duty_error_pct at {corner}")
    if not (math.isfinite(value) and value >= 0):
        raise RunError(f"{what}'s duty_error_pct at {corner} is {value!r}, not a size")
    return {"value": value, "process": process, "vdd": number(vdd, f"{what}'s vdd at {corner}"),
            "temp": number(temp, f"{what}'s temperature at {corner}"),
            "run": run[1].strip(), "tree": run[2]}


def crossed_place(facts):
    """The crossed corner of crossed_duty's FACTS in words: 'slow transistors, 1.71 V, -40 °C'."""
    process = PROCESS_WORDS.get(facts["process"])
    if process is None:
        raise RunError(f"unknown process {facts['process']!r}")
    return f"{process}, {facts['vdd']:g} V, {facts['temp']:g} °C"


def crossed_source(facts):
    """Which run gave crossed_duty's FACTS, in words."""
    return (f"the crossed-corner run of the drawn corrector, outside CI: `make dcc-corners`, "
            f"doc/dcc-corners.md, its run of {facts['run']} on tree {facts['tree']}, extracted layout")


def regenerate(argv, module, path, write, build):
    """A document generator's command line: no arguments (the run is named by BUILD's
    record); PATH's text rewritten by WRITE(text, BUILD), or nothing written and exit 1 with
    an `Error` line when an input is missing or garbled."""
    if argv:
        print(f"Error: usage: python3 -m {module} (no arguments: the run is named by "
              f"build/{RECORD}, which .ci/run writes)")
        return 2
    try:
        text = write(Path(path).read_text(), build)
    except (RunError, ValueError, OSError, KeyError) as error:
        print(f"Error: {error}")
        return 1
    Path(path).write_text(text)
    return 0
