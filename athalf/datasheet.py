"""The datasheet's generated tables: `python3 -m athalf.datasheet RUN`.

Reads what `signoff run signoff/athalf.toml` and `signoff run signoff/athalf_dcc.toml` leave in
build/signoff/NAME/spec/: values.csv (each row's figure at each corner and sample) and each
bench's command.log (every `name = number` line that the bench printed, at
spec/BENCH/CORNER/command.log or spec/BENCH/CORNER_sample_N/command.log; a bench with no
corner at tt), with the rows' limits from signoff/athalf.limits.toml and
signoff/athalf_dcc.limits.toml. report.json holds only each row's worst figure, so the
per-corner figures come from values.csv and the operating points from the logs. It writes
each table between its markers in doc/datasheet.md, with a line that names RUN (the run that
made the figures). The rest of the datasheet is written by hand.

A missing file, a garbled line of values.csv or of a log, a figure that a table needs and no
log printed, and missing markers all fail (exit 1, a line starting `Error`): the tables are
never written from part of a run. A row of the limits that values.csv lacks is shown as not
measured.
"""
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

from . import readme
from .corners import ROOT

CORNERS = ("tt", "ss_hot", "ff_cold")
CONFIGS = ("athalf", "athalf_dcc")
DATASHEET = ROOT / "doc" / "datasheet.md"

# Where each bench's figures come from, in the specification's words (section "Check": every
# figure says whether it comes from the model, the schematic or an extracted layout).
SOURCE = {
    "vco": "transistors (schematic; the bias and the corrector cells on the tank extracted)",
    "loop": "transistors (schematic; bias and corrector extracted)",
    "model": "model (parameters from the transistor blocks)",
    "budget": "budget estimate (.noise and ISF)",
    "dcc": "transistors (corrector and bias extracted)",
    "logic": "logic around the model",
    "reset": "logic (Icarus)",
    "flow": "routed layout (OpenROAD flow)",
}

# Rows whose figure comes from more than its bench's own kind of run.
ROW_SOURCE = {"model_agreement": "model against transistors (the same step on both)"}
# The operating point of a bench with no corner.
NO_CORNER_POINT = {
    "logic": "the model at tt with the real logic (d_cosim)",
    "reset": "Icarus, no process corner",
    "flow": "routed; timed at ss_n40C_1v60 and ff_n40C_1v95 (sky130_fd_sc_hd)",
}

_FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
_WHERE = re.compile(r"^(tt|ss_hot|ff_cold)(?:_sample_([0-9]+))?$")


class DatasheetError(RuntimeError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{what}: {text!r} is not a number") from None
    return value


def read_values(path):
    """values.csv at PATH: a list of (row, where, value, unit). WHERE is a corner, or
    'CORNER sample N' as signoff writes it."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or header[:4] != ["row", "where", "value", "unit"]:
            raise DatasheetError(f"{path}: header {header!r}, not row,where,value,unit,...")
        rows = []
        for k, line in enumerate(reader, start=2):
            if len(line) < 4 or not line[0] or not line[1]:
                raise DatasheetError(f"{path}:{k}: garbled line {line!r}")
            value = None if line[2] == "" else number(line[2], f"{path}:{k}")
            rows.append((line[0], line[1], value, line[3]))
    if not rows:
        raise DatasheetError(f"{path} holds no figure")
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


def read_logs(spec):
    """{bench: {where: figures}} from the command.log files under SPEC (build/signoff/NAME/spec).
    WHERE is 'tt', 'tt_sample_4', ...; a bench with no corner stands at 'tt', where signoff
    run puts it (signoff sim writes its log at spec/BENCH/command.log, taken as 'tt' too)."""
    spec = Path(spec)
    if not spec.is_dir():
        raise DatasheetError(f"{spec} is missing")
    logs = {}
    for log in sorted(spec.glob("*/command.log")) + sorted(spec.glob("*/*/command.log")):
        rel = log.relative_to(spec).parts
        bench, where = rel[0], (rel[1] if len(rel) == 3 else "tt")
        if where and not _WHERE.match(where):
            continue  # a bench's own sub-folder, not a corner's run
        logs.setdefault(bench, {})[where] = parse_log(log.read_text(errors="replace"), str(log))
    if not logs:
        raise DatasheetError(f"{spec} holds no command.log")
    return logs


def figure(logs, bench, where, name):
    try:
        return logs[bench][where][name]
    except KeyError:
        raise DatasheetError(f"bench {bench} at {where or 'no corner'} printed no {name}") from None


def limits(path):
    data = tomllib.loads(Path(path).read_text())
    return data["spec"]


def margin(value, row):
    """How far VALUE lies inside ROW's limits (negative: outside), in the row's unit: the
    smaller of value - min and max - value; None where the row has no limit."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides) if sides else None


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f">= {row['min']:g}"
    if "max" in row:
        return f"<= {row['max']:g}"
    return "none"


def status(value, row):
    m = margin(value, row)
    word = "printed" if m is None else ("met" if m >= 0 else "MISSED")
    return f"{word} (stretch)" if row.get("stretch") else word


def where_label(where):
    """values.csv's WHERE ('tt', 'tt sample 4') or a log folder's ('tt_sample_4') as
    ('tt', 4) or ('tt', None)."""
    match = re.match(r"^(tt|ss_hot|ff_cold)(?:[ _]sample[ _]([0-9]+))?$", where)
    if not match:
        raise DatasheetError(f"unknown place {where!r}")
    return match.group(1), (int(match.group(2)) if match.group(2) else None)


def operating_point(logs, bench, where):
    """Where the chip was when the row was measured: the band and vctrl for the loop rows."""
    if bench == "loop":
        return (f"band {figure(logs, 'loop', where, 'band'):.0f}, vctrl "
                f"{figure(logs, 'loop', where, 'vctrl_final_v'):.3f} V, locked")
    if bench == "model":
        return (f"band {figure(logs, 'model', where, 'op_band'):.0f} (the logic's search), vctrl "
                f"{figure(logs, 'model', where, 'op_vctrl_v'):.3f} V (cold start's lock)")
    if bench == "budget":
        return (f"band {figure(logs, 'budget', where, 'band'):.0f}, vctrl "
                f"{figure(logs, 'budget', where, 'vctrl_lock_v'):.3f} V")
    if bench == "vco":
        return "all 16 bands, vctrl over the pump's output range"
    if bench == "dcc":
        return "input duty 40 to 60 %" + (", mismatch on" if "sample" in where else "")
    if bench in NO_CORNER_POINT:
        return NO_CORNER_POINT[bench]
    raise DatasheetError(f"no operating point is known for bench {bench}")


def fmt(value, digits=5):
    if value is None or not math.isfinite(value):
        return "-"
    return f"{value:.{digits}g}"


def worst_of(entries, row):
    """The entry (value, unit, corner, sample) of ENTRIES with the least margin inside ROW's
    limits: the row's worst. A row with no limit has none (ValueError)."""
    if "min" not in row and "max" not in row:
        raise ValueError(f"row {row['name']} has no limit, so no worst")
    return min(entries, key=lambda e: margin(e[0], row))


def rows_table(values, rows, logs):
    """One line for each row at each corner: its worst sample where it has samples; for a row
    with no limit, the least and greatest figure."""
    found = {}
    for name, where, value, unit in values:
        if value is None or name not in rows:
            continue
        corner, sample = where_label(where)
        found.setdefault((name, corner), []).append((value, unit, corner, sample))
    out = ["| Row | Corner | Figure | Unit | Limit | Margin | Status | Source | Operating point |",
           "|---|---|---|---|---|---|---|---|---|"]
    for name, row in rows.items():
        bench = row["figure"].split(".")[0]
        source = ROW_SOURCE.get(name, SOURCE.get(bench, bench))
        about = f"{row['about']} (`{name}`)".replace("|", "\\|")
        for corner in row.get("corners", CORNERS):
            entries = found.get((name, corner))
            if not entries:
                out.append(f"| {about} | {corner} | not measured | {row.get('unit', '')} | "
                           f"{limit_text(row)} | - | not measured | {source} | - |")
                continue
            if "min" not in row and "max" not in row:
                least, greatest = min(e[0] for e in entries), max(e[0] for e in entries)
                shown = fmt(least) if least == greatest else f"{fmt(least)} to {fmt(greatest)}"
                place = corner + (f", {len(entries)} samples" if entries[0][3] is not None else "")
                out.append(f"| {about} | {place} | {shown} | {entries[0][1]} | none | - | "
                           f"{status(least, row)} | {source} | - |")
                continue
            value, unit, corner, sample = worst_of(entries, row)
            if sample is not None:
                log_where = f"{corner}_sample_{sample}"
                place = f"{corner} sample {sample} (worst of {len(entries)})"
            else:
                log_where = corner
                place = "slow and fast" if bench == "flow" else corner
            op = operating_point(logs, bench, log_where)
            out.append(f"| {about} | {place} | {fmt(value)} | {unit} | {limit_text(row)} | "
                       f"{fmt(margin(value, row), 4)} | {status(value, row)} | "
                       f"{source} | {op} |")
    return "\n".join(out)


def band_table(logs):
    """The loop across its band, at each corner: the model bench's bandwidth and phase margin at
    the lock point and at the band's vctrl ends (both of the band its cold start ends on),
    beside the fit to the transistors' step."""
    out = ["| Corner | Band | vctrl (V) | Kvco (MHz/V) | Bandwidth (MHz) | Phase margin (deg) | Where |",
           "|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        band = figure(logs, "model", c, "op_band")
        out.append(f"| {c} | {band:.0f} | {figure(logs, 'model', c, 'op_vctrl_v'):.3f} | "
                   f"{figure(logs, 'model', c, 'op_kvco_mhz_per_v'):.1f} | "
                   f"{figure(logs, 'model', c, 'bandwidth_mhz'):.2f} | "
                   f"{figure(logs, 'model', c, 'phase_margin_deg'):.1f} | lock point (model) |")
        for tag, word in (("lo", "low"), ("hi", "high")):
            out.append(f"| {c} | {band:.0f} | {figure(logs, 'model', c, f'end_{tag}_vctrl_v'):.3f} | "
                       f"{figure(logs, 'model', c, f'end_{tag}_kvco_mhz_per_v'):.1f} | "
                       f"{figure(logs, 'model', c, f'end_{tag}_bandwidth_mhz'):.2f} | "
                       f"{figure(logs, 'model', c, f'end_{tag}_phase_margin_deg'):.1f} | "
                       f"band's {word} vctrl end for a lock (model) |")
        out.append(f"| {c} | {figure(logs, 'loop', c, 'band'):.0f} | "
                   f"{figure(logs, 'loop', c, 'vctrl_final_v'):.3f} | - | "
                   f"{figure(logs, 'loop', c, 'step_fit_bw_mhz'):.2f} | "
                   f"{figure(logs, 'loop', c, 'step_fit_pm_deg'):.1f} | "
                   "fit to the transistors' +1 MHz reference step |")
        out.append(f"| {c} | {figure(logs, 'loop', c, 'band'):.0f} | - | - | "
                   f"{figure(logs, 'loop', c, 'model_step_fit_bw_mhz'):.2f} | "
                   f"{figure(logs, 'loop', c, 'model_step_fit_pm_deg'):.1f} | "
                   "fit to the model's response to the same step |")
    return "\n".join(out)


def vco_table(logs):
    """The bank's bands at each corner: each band's frequency at the pump's output range's ends,
    the overlap, Kvco, pushing and current."""
    out = ["| Band | " + " | ".join(f"{c} low / high (GHz)" for c in CORNERS) + " |",
           "|---|" + "---|" * len(CORNERS)]
    for b in range(16):
        cells = [f"{figure(logs, 'vco', c, f'f_b{b}_lo_ghz'):.4f} / "
                 f"{figure(logs, 'vco', c, f'f_b{b}_hi_ghz'):.4f}" for c in CORNERS]
        out.append(f"| {b} | " + " | ".join(cells) + " |")
    for name, label, digits in (("least_overlap_mhz", "least overlap (MHz)", 4),
                                ("kvco_mhz_per_v", "Kvco at mid-band (MHz/V)", 4),
                                ("pushing_mhz_per_v", "supply pushing (MHz/V)", 4),
                                ("vco_current_ma", "oscillator current (mA)", 4),
                                ("tank_amp_v", "tank amplitude (V)", 3)):
        out.append(f"| {label} | " + " | ".join(fmt(figure(logs, 'vco', c, name), digits)
                                               for c in CORNERS) + " |")
    return "\n".join(out)


JITTER_SOURCES = ("pump", "bias", "filter", "oscillator", "corrector")


def jitter_table(logs):
    """The budget at tt: each source's share of the mean-square jitter and its rms jitter,
    and the phase noise at three offsets (an estimate, never a transient's jitter)."""
    out = ["| Source | Share of the mean square (%) | rms jitter (fs) |", "|---|---|---|"]
    for s in JITTER_SOURCES:
        out.append(f"| {s} | {figure(logs, 'budget', 'tt', f'share_{s}_pct'):.2f} | "
                   f"{figure(logs, 'budget', 'tt', f'jitter_{s}_fs'):.1f} |")
    out.append(f"| all, 10 kHz to 100 MHz | 100 | "
               f"{figure(logs, 'budget', 'tt', 'jitter_rms_ps') * 1e3:.1f} |")
    pn = ", ".join(f"{figure(logs, 'budget', 'tt', f'pn_{k}_dbc_hz'):.1f} dBc/Hz at {label}"
                   for k, label in (("100k", "100 kHz"), ("1m", "1 MHz"), ("10m", "10 MHz")))
    return "\n".join(out) + f"\n\nPhase noise at the output (budget estimate): {pn}."


def lock_table(logs):
    """The transistor loop's lock at each corner: where it settled, how long it took, its
    phase error, wander, spur and frequency, and the lock sampler's thresholds (the block
    parameters' run at the corner) and what its pok read at lock."""
    names = (("band", "band (the search's code)", 2), ("vctrl_final_v", "vctrl at lock (V)", 4),
             ("cycles_run", "reference cycles run to the settling test", 4),
             ("static_phase_error_ps", "static phase error, the row's figure (ps)", 4),
             ("static_phase_error_raw_ps", "plain mean offset, size (ps)", 4),
             ("rest_offset_ps", "rest offset, C1's pull taken out (ps)", 4),
             ("lock_wander_ps", "wander, last 20 cycles peak to peak (ps)", 4),
             ("ref_spur_dbc", "reference spur (dBc)", 4), ("f_lock_ppm", "frequency off 2.40 GHz (ppm)", 3),
             ("power_mw", "supply power (mW)", 5),
             ("tau_lag_ps", "lock sampler's threshold, feedback late (ps)", 4),
             ("tau_lead_ps", "lock sampler's threshold, feedback early (ps)", 4),
             ("pok_share", "pok high at the last 20 cycles' fb200 falls (share)", 3))
    out = ["| Figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for name, label, digits in names:
        cells = []
        for c in CORNERS:
            value = logs.get("loop", {}).get(c, {}).get(name)
            if value is None and name != "power_mw":
                raise DatasheetError(f"bench loop at {c} printed no {name}")
            cells.append(fmt(value, digits))
        out.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(out)


def unlocked_table(logs):
    """The output's frequency while the loop is not locked, from the logic bench's model runs
    (tt): the trial bands during the search, the band taken at loop close, the pull-in's
    extremes, and the frequency held after cal_fail in the cases that cannot calibrate."""
    log = lambda name: figure(logs, "logic", "tt", name)
    out = ["| When | Frequency (GHz) | Off 2.40 GHz (%) |", "|---|---|---|"]
    out.append(f"| band search, the trial bands (least to greatest) | "
               f"{log('cold_start_search_f_min_ghz'):.4f} to {log('cold_start_search_f_max_ghz'):.4f} | "
               f"{log('cold_start_search_f_min_pct'):+.2f} to {log('cold_start_search_f_max_pct'):+.2f} |")
    out.append(f"| loop close, the band taken | {log('cold_start_close_f_ghz'):.4f} | "
               f"{log('cold_start_close_f_pct'):+.2f} |")
    out.append(f"| pull-in, hold's fall to lock (over one feedback period) | "
               f"{log('cold_start_pullin_f_min_ghz'):.4f} to {log('cold_start_pullin_f_max_ghz'):.4f} | "
               f"{log('cold_start_pullin_f_min_pct'):+.2f} to {log('cold_start_pullin_f_max_pct'):+.2f} |")
    for case, words in (("cal_fail_high", "bank too fast for 2.40 GHz: band 15"),
                        ("cal_fail_low", "bank too slow: band 0"),
                        ("cal_fail_reach", "2.40 GHz past band 15's reach")):
        out.append(f"| after cal_fail ({words}; scaled table) | {log(f'{case}_fail_f_ghz'):.4f} | "
                   f"{log(f'{case}_fail_pct'):+.2f} |")
    return "\n".join(out)


def flow_table(logs):
    names = (("setup_slack_ns", "worst setup slack, slow and fast, 5 % derate (ns)"),
             ("hold_slack_ns", "worst hold slack, slow and fast, 5 % derate (ns)"),
             ("route_violations", "violations after detailed routing"),
             ("cells", "cells"), ("area_um2", "cell area (um^2)"),
             ("reset_unknown_outputs_rtl", "outputs unknown after reset, RTL (Icarus)"),
             ("reset_unknown_outputs_netlist", "outputs unknown after reset, synthesised netlist (Icarus)"))
    out = ["| Figure | Value |", "|---|---|"]
    for name, label in names:
        out.append(f"| {label} | {fmt(figure(logs, 'flow', 'tt', name))} |")
    return "\n".join(out)


def tables(build):
    """{marker name: table text} from the runs under BUILD (build/signoff)."""
    build = Path(build)
    spec_rows = {r["name"]: r for r in limits(ROOT / "signoff" / "athalf.limits.toml")}
    dcc_rows = {r["name"]: r for r in limits(ROOT / "signoff" / "athalf_dcc.limits.toml")}
    values = read_values(build / "athalf" / "spec" / "values.csv")
    logs = read_logs(build / "athalf" / "spec")
    dcc_values = read_values(build / "athalf_dcc" / "spec" / "values.csv")
    dcc_logs = read_logs(build / "athalf_dcc" / "spec")
    return {"rows": rows_table(values, spec_rows, logs),
            "rows_dcc": rows_table(dcc_values, dcc_rows, dcc_logs),
            "band": band_table(logs),
            "lock": lock_table(logs),
            "vco": vco_table(logs),
            "jitter": jitter_table(logs),
            "unlocked": unlocked_table(logs),
            "flow": flow_table(logs)}


def markers(name):
    return (f"<!-- datasheet {name}: generated by `python3 -m athalf.datasheet` from "
            f"build/signoff/*/spec -->", f"<!-- end of datasheet {name} -->")


def fill(text, name, table, run):
    """TEXT with table NAME's block replaced by TABLE and the line naming RUN."""
    start, end = markers(name)
    try:
        return readme.between(text, start, end, f"Generated from `{run}`.\n\n{table.strip()}")
    except ValueError as error:
        raise DatasheetError(f"the datasheet's table {name}: {error}") from None


def main(argv):
    if not argv:
        print("Error: usage: python3 -m athalf.datasheet RUN (the words that name the run)")
        return 2
    run = argv[0]
    try:
        text = DATASHEET.read_text()
        for name, table in tables(ROOT / "build" / "signoff").items():
            text = fill(text, name, table, run)
    except (DatasheetError, OSError, KeyError) as error:
        print(f"Error: {error}")
        return 1
    DATASHEET.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
