"""The datasheet's generated blocks: `python3 -m athalf.datasheet` (after a .ci/run, from its build/).

Reads what one .ci/run leaves in build/ (athalf/runfacts.py): build/ci-run.txt (the commit of the
run's tree and its costs), each configuration's signoff verdict (build/ci-NAME.log's last line),
and what `signoff run signoff/athalf.toml` and `signoff run signoff/athalf_dcc.toml` leave in
build/signoff/NAME/spec/: values.csv (each row's figure at each corner, temperature point and
sample) and each bench's command.log (every `name = number` line that the bench printed, at
spec/BENCH/CORNER/command.log, spec/BENCH/CORNER_temp_T/command.log for a row's `at`
temperature T or spec/BENCH/CORNER_sample_N/command.log; a bench with no corner at tt; a
voided run's log ends with its `Error` line), with the rows' limits from
signoff/athalf.limits.toml and signoff/athalf_dcc.limits.toml. report.json holds only each
row's worst figure, so the per-corner figures come from values.csv and the operating points
from the logs. Beside the run,
it reads the committed records of runs outside CI that the datasheet quotes (doc/corners.md,
doc/acquisition.md, doc/package_spur.md, doc/characterisation.md: each names its own run) and
signoff/pending. It writes each block between its markers in doc/datasheet.md, each naming the
run that made it. The rest of the datasheet is written by hand and holds no figure of a run.

A missing file, a garbled line of values.csv, of a log or of the record, a figure that a block
needs and no log printed, and missing markers all fail (exit 1, a line starting `Error`): the
blocks are never written from part of a run. A row of the limits that values.csv lacks is shown
as not measured, but for a row judged at temperature points: signoff writes no value for it
when one point gave none, so its points are read from the bench's logs, each judged against the
row's limits, and a voided point is named.
"""
import math
import re
import sys
from pathlib import Path

from . import readme, runfacts
from .biasbench import NOMINAL as BIAS_NOMINAL, SPREAD as BIAS_SPREAD
from .corners import ROOT
from .loopbench import F_LOCK_PPM
from .runfacts import (RunError as DatasheetError, figure, first_table, limits, line_starting, margin, number,
                       parse_log, place_text, read_logs, section, table_figures, table_lines,
                       read_values, read_voided, run_folder, where_label)

CORNERS = ("tt", "ss_hot", "ff_cold")
CONFIGS = ("athalf", "athalf_dcc")
DATASHEET = ROOT / "doc" / "datasheet.md"
DOC = ROOT / "doc"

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
    "flow": "routed; timed at ss_n40C_1v60 and ff_n40C_1v95 (sky130_fd_sc_hd), each on the flow's, the kit's minimum and maximum RC",
}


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
    """The entry (value, unit, corner, temperature, sample) of ENTRIES with the least margin
    inside ROW's limits: the row's worst. A row with no limit has none (ValueError)."""
    if "min" not in row and "max" not in row:
        raise ValueError(f"row {row['name']} has no limit, so no worst")
    return min(entries, key=lambda e: margin(e[0], row))


def point_entries(points, row):
    """ROW's POINTS (runfacts.point_figures), for a row that values.csv lacks (signoff writes no
    value when one point gives none): {corner: entries of the points that gave figures, as
    rows_table takes them} and {corner: temperatures of the points that voided}."""
    entries, void = {}, {}
    for corner, temp, value in points:
        if value is None:
            void.setdefault(corner, []).append(temp)
        else:
            entries.setdefault(corner, []).append((value, row.get("unit", ""), corner, temp, None))
    return entries, void


def from_logs_words(rows, from_logs):
    """The words below the rows' table for the rows taken from their points' logs (FROM_LOGS:
    {name: points})."""
    if not from_logs:
        return ""
    names = " and ".join(f"`{name}`" for name in from_logs)
    said = " ".join(f"Row `{name}`, {runfacts.points_text(rows[name], points)}."
                    for name, points in from_logs.items())
    return (f"\n\nRows {names} are judged at temperature points, and signoff writes no value for "
            f"such a row when one of its points gives none; their lines above give each corner's "
            f"worst of the points that gave figures, from the bench's logs (section \"The loop "
            f"across its band\", table \"{TEMPERATURE_TITLE}\", gives each point). {said}")


def rows_table(values, rows, logs, voided=None):
    """One line for each row at each corner: its worst over the corner's temperature points and
    samples where it has them; for a row with no limit, the least and greatest figure. A row
    judged at temperature points that values.csv lacks is taken from its points' logs
    (point_entries), its voided points named; below the table, those rows in words."""
    voided = voided or {}
    found, void, from_logs = {}, {}, {}
    for name, where, value, unit in values:
        if value is None or name not in rows:
            continue
        corner, temp, sample = where_label(where)
        found.setdefault((name, corner), []).append((value, unit, corner, temp, sample))
    for name, row in rows.items():
        if row.get("at", {}).get("temp") is not None and not any(n == name for n, _ in found):
            from_logs[name] = runfacts.point_figures(logs, voided, row)
            entries, gone = point_entries(from_logs[name], row)
            found.update({(name, c): e for c, e in entries.items()})
            void.update({(name, c): t for c, t in gone.items()})
    out = ["| Row | Corner | Figure | Unit | Limit | Margin | Status | Source | Operating point |",
           "|---|---|---|---|---|---|---|---|---|"]
    for name, row in rows.items():
        bench = row["figure"].split(".")[0]
        source = ROW_SOURCE.get(name, SOURCE.get(bench, bench))
        about = f"{row['about']} (`{name}`)".replace("|", "\\|")
        for corner in row.get("corners", CORNERS):
            entries = found.get((name, corner))
            gone = void.get((name, corner))
            if not entries and gone:
                out.append(f"| {about} | {corner}, {temperature_words(gone)} | no figure (voided) | "
                           f"{row.get('unit', '')} | {limit_text(row)} | - | no figure | {source} | - |")
                continue
            if not entries:
                out.append(f"| {about} | {corner} | not measured | {row.get('unit', '')} | "
                           f"{limit_text(row)} | - | not measured | {source} | - |")
                continue
            if "min" not in row and "max" not in row:
                least, greatest = min(e[0] for e in entries), max(e[0] for e in entries)
                shown = fmt(least) if least == greatest else f"{fmt(least)} to {fmt(greatest)}"
                place = corner + (f", {len(entries)} samples" if entries[0][4] is not None else "")
                out.append(f"| {about} | {place} | {shown} | {entries[0][1]} | none | - | "
                           f"{status(least, row)} | {source} | - |")
                continue
            value, unit, corner, temp, sample = worst_of(entries, row)
            if temp is not None:
                log_where = run_folder(logs.get(bench, {}), corner, temp, sample)
                place = f"{place_text(corner, temp, sample)} (worst of {len(entries)})"
                if gone:
                    place = (f"{place_text(corner, temp, sample)} (worst of the {len(entries)} points "
                             f"that gave figures; no figure at {temperature_words(gone)})")
            elif sample is not None:
                log_where = f"{corner}_sample_{sample}"
                place = f"{place_text(corner, None, sample)} (worst of {len(entries)})"
            else:
                log_where = corner
                place = "slow and fast" if bench == "flow" else corner
            op = operating_point(logs, bench, log_where)
            out.append(f"| {about} | {place} | {fmt(value)} | {unit} | {limit_text(row)} | "
                       f"{fmt(margin(value, row), 4)} | {status(value, row)} | "
                       f"{source} | {op} |")
    return "\n".join(out) + from_logs_words(rows, from_logs)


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


# Row 3's two rows, which the limits judge at temperature points (`at = {temp = [...]}`) at each
# corner; the table of those points follows the band table.
TEMPERATURE_ROWS = ("bandwidth", "phase_margin")
TEMPERATURE_TITLE = runfacts.TEMPERATURE_TITLE
TEMPERATURE_FIGURES = (("op_band", 0), ("op_vctrl_v", 3), ("op_kvco_mhz_per_v", 1), ("op_icp_gain_ua", 1),
                       ("r_kohm", 2), ("bandwidth_mhz", 2), ("phase_margin_deg", 1))
VOID_WORDS = 160


def temperature_points(rows):
    """The (corner, temperature) points at which rows 3 (bandwidth and phase margin) are judged:
    each corner of the rows by each temperature of their `at`. Rows that lack an `at`
    temperature, or that differ in their points, fail."""
    points = [runfacts.row_points(rows[name]) for name in TEMPERATURE_ROWS]
    if any(p != points[0] for p in points):
        raise DatasheetError(f"rows {' and '.join(TEMPERATURE_ROWS)} are judged at different points")
    return points[0]


def void_text(line):
    """A voided run's Error line, short, for a table's cell: without its 'Error: bench NAME: '
    prefix, each file path as its name alone, only the first of the messages that ngspice
    repeats (' | ' between them), at most VOID_WORDS characters, '|' escaped."""
    text = re.sub(r"^Error:\s*(?:bench [\w-]+:\s*)?", "", line.strip())
    text = re.sub(r"(?<![\w.])/[^\s:|]*/([^\s:|/]+)", r"\1", text)
    text = text.split(" | ")[0].strip()
    if len(text) > VOID_WORDS:
        text = text[:VOID_WORDS].rsplit(" ", 1)[0].rstrip(",;:") + " ..."
    return text.replace("|", "\\|")


def temperature_table(logs, voided, rows):
    """Rows 3 at each temperature point of each corner (the model bench's run folders
    CORNER_temp_T): the lock point's band, vctrl, Kvco, Icp gain and the filter's R, the
    bandwidth and phase margin, and the point against both rows' limits. A voided run gives its
    error and no figure; a point that left no log, and a finished run that lacks a figure, fail.
    Below the table, the least and greatest bandwidth over the points that gave figures."""
    bw_row, pm_row = (rows[name] for name in TEMPERATURE_ROWS)
    runs, void = logs.get("model", {}), voided.get("model", {})
    points = temperature_points(rows)
    temps = temperature_words(dict.fromkeys(t for _, t in points))
    out = [f"**{TEMPERATURE_TITLE}**", "",
           f"The model bench at {temps} at each corner (the corner's process and supply; "
           f"signoff's runs spec/model/CORNER_temp_T), where rows `bandwidth` "
           f"({limit_text(bw_row)} {bw_row['unit']}) and `phase_margin` ({limit_text(pm_row)} "
           f"{pm_row['unit']}) are judged: the band and vctrl of the cold start's lock at that "
           f"temperature, Kvco and the pump's gain measured there, the filter's R, and the loop's "
           f"bandwidth and phase margin. A run that voided gives its error in place of its "
           f"figures; then signoff writes neither row's value, and section \"Results at every "
           f"corner\" gives each corner's worst of the points that gave figures.", "",
           "| Corner | Temperature (C) | Band | vctrl (V) | Kvco (MHz/V) | Icp gain (uA) | R (kohm) "
           "| Bandwidth (MHz) | Phase margin (deg) | Status |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    gave = []
    for corner, temp in points:
        where = run_folder(runs, corner, temp)
        if where in void:
            out.append(f"| {corner} | {temp:g} | voided: {void_text(void[where])} | - | - | - | - | "
                       f"- | - | no figure |")
            continue
        cells = [f"{figure(logs, 'model', where, name):.{digits}f}" for name, digits in TEMPERATURE_FIGURES]
        bw, pm = figure(logs, "model", where, "bandwidth_mhz"), figure(logs, "model", where, "phase_margin_deg")
        missed = [word for word, value, row in (("bandwidth", bw, bw_row), ("phase margin", pm, pm_row))
                  if outside(value, row)]
        state = f"missed ({', '.join(missed)})" if missed else "met"
        out.append(f"| {corner} | {temp:g} | " + " | ".join(cells) + f" | {state} |")
        gave.append((bw, corner, temp))
    if gave:
        least, greatest = min(gave, key=lambda g: g[0]), max(gave, key=lambda g: g[0])
        words = (f"Over the {len(gave)} of {len(points)} points that gave figures the model's "
                 f"bandwidth runs from {least[0]:.2f} MHz at {place_text(least[1], least[2])} to "
                 f"{greatest[0]:.2f} MHz at {place_text(greatest[1], greatest[2])}.")
    else:
        words = f"None of the {len(points)} points gave figures."
    return "\n".join(out) + "\n\n" + words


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
    phase error, wander, spur and frequency, the lock sampler's thresholds at the corner (the
    model bench's block parameters: the sampler bench on transistors) and what its pok read at
    lock."""
    names = (("band", "band (the search's code)", 2), ("vctrl_final_v", "vctrl at lock (V)", 4),
             ("cycles_run", "reference cycles run to the settling test", 4),
             ("static_phase_error_ps", "static phase error, the row's figure (ps)", 4),
             ("static_phase_error_raw_ps", "plain mean offset, size (ps)", 4),
             ("rest_offset_ps", "rest offset, C1's pull taken out (ps)", 4),
             ("lock_wander_ps", "wander, last 20 cycles peak to peak (ps)", 4),
             ("ref_spur_dbc", "reference spur (dBc)", 4), ("f_lock_ppm", "frequency off 2.40 GHz (ppm)", 3),
             ("power_mw", "supply power (mW)", 5),
             ("sampler_tau_lag_ps", "lock sampler's threshold, feedback late (ps; the sampler "
              "bench on transistors at this corner, the model bench's block parameters)", 4),
             ("sampler_tau_lead_ps", "lock sampler's threshold, feedback early (ps; the same "
              "run)", 4),
             ("pok_share", "pok high at the last 20 cycles' fb200 falls (share)", 3))
    out = ["| Figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for name, label, digits in names:
        cells = []
        for c in CORNERS:
            bench = "model" if name.startswith("sampler_") else "loop"
            value = logs.get(bench, {}).get(c, {}).get(name)
            if value is None and name != "power_mw":
                raise DatasheetError(f"bench {bench} at {c} printed no {name}")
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
    names = (("setup_slack_ns", "worst setup slack, slow and fast, each on the flow's, minimum and maximum RC, 5 % derate (ns)"),
             ("hold_slack_ns", "worst hold slack, slow and fast, each on the flow's, minimum and maximum RC, 5 % derate (ns)"),
             ("route_violations", "violations after detailed routing"),
             ("cells", "cells"), ("area_um2", "cell area (um^2)"),
             ("reset_unknown_outputs_rtl", "outputs unknown after reset, RTL (Icarus)"),
             ("reset_unknown_outputs_netlist", "outputs unknown after reset, synthesised netlist (Icarus)"))
    out = ["| Figure | Value |", "|---|---|"]
    for name, label in names:
        out.append(f"| {label} | {fmt(figure(logs, 'flow', 'tt', name))} |")
    return "\n".join(out)


# Records of runs outside CI that the datasheet quotes (each generated, committed, naming its run).
def doc_text(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path.read_text()


def generated_commit(text, what):
    """The commit that a record's 'Generated by ... at commit X' line names."""
    match = re.search(r"at commit ([0-9a-f]{7,40}(?:\+changes)?)", text)
    if not match:
        raise DatasheetError(f"{what} names no commit")
    return match.group(1)


def blocks_words(head):
    """What a record's 'Generated by' line says of its blocks after 'do not edit.', as a
    clause (lower case, no final stop)."""
    match = re.search(r"do not edit\. (.+?)\.?$", head)
    if not match:
        return "its blocks as that file says"
    words = match.group(1)
    return words[0].lower() + words[1:]


def run_block(record, verdicts):
    """Which run made every generated block: its commit, signoff's verdicts and CI's cost."""
    return (f"Every generated block of this datasheet comes from {runfacts.run_label(record)} "
            f"(build/ci-run.txt: commit {record['commit']}). signoff's last line in that run: "
            f"{verdicts['athalf']} for the whole IP (signoff/athalf.toml) and "
            f"{verdicts['athalf_dcc']} for the drawn corrector (signoff/athalf_dcc.toml). "
            f"{runfacts.cost_text(record)}")


def temperature_words(temps):
    """Temperatures in words: '27 C', '-40 and 125 C', '-40, 27 and 125 C'."""
    shown = [f"{float(t):g}" for t in temps]
    return (", ".join(shown[:-1]) + " and " if len(shown) > 1 else "") + shown[-1] + " C"


def conditions_block(verdicts, corners_md, rows):
    """What the operating range is signed off on: signoff's verdicts, the three corners, the
    rows that ROWS (the limits' rows by name) hold at temperature points besides, and the
    crossed corners of doc/corners.md (outside CI): the bias block's currents against their
    nominal and each other failure that file lists."""
    signed = all(v == "SIGNOFF PASS" for v in verdicts.values())
    out = [f"**{'Signed off' if signed else 'Not signed off'}.** In the run that made this "
           f"datasheet signoff's last line is {verdicts['athalf']} for the whole IP and "
           f"{verdicts['athalf_dcc']} for the drawn corrector."]
    if not signed:
        out.append("Only SIGNOFF PASS signs a configuration off; SIGNOFF OPEN means that all that "
                   "failed is on signoff/pending's list (section \"What is not met\").")
    moved = {}
    for name, row in rows.items():
        temps = row.get("at", {}).get("temp")
        if temps is not None:
            moved.setdefault(temperature_words(temps if isinstance(temps, list) else [temps]), []).append(f"`{name}`")
    if moved:
        held = "; ".join(f"{' and '.join(names)} at {temps}" for temps, names in moved.items())
        out.append(f"The range -40 to 125 C above is the specification's; the sign-off holds the "
                   f"rows at the three corners in the table, each process at one end of the "
                   f"temperature range, and besides {held} at each of those corners (the "
                   f"corner's process and supply; section \"The loop across its band\"), so only "
                   f"those rows are held at a fast process hot or a slow process cold.")
    else:
        out.append("The range -40 to 125 C above is the specification's; the sign-off holds the rows "
                   "at the three corners in the table only, each process at one end of the "
                   "temperature range, so no row is held at a fast process hot or a slow process cold.")
    what = "doc/corners.md"
    run = line_starting(corners_md.splitlines(), "Run:", what)[4:].strip().rstrip(".")
    run = f"its run of {run}" + ("" if "commit" in run else ", which names no commit")
    bias = table_figures(first_table(section(corners_md, "Bias (athalf/biasbench.py: benches/bias.sp)",
                                             what), what), what)
    parts = []
    for corner in ("ff_hot", "ss_cold"):
        shifts = []
        for port, nominal in BIAS_NOMINAL.items():
            value = bias.get(f"ib_{port}_ua", {}).get(corner)
            if value is None:
                raise DatasheetError(f"{what}: no ib_{port}_ua at {corner}")
            shifts.append(((value * 1e-6 / nominal) - 1) * 100)
        lo, hi = min(shifts), max(shifts)
        beyond = max(abs(lo), abs(hi)) > BIAS_SPREAD * 100
        shown = f"{lo:+.0f} %" if round(lo) == round(hi) else f"{lo:+.0f} to {hi:+.0f} %"
        parts.append(f"{shown} at {corner} (ib_cp {bias['ib_cp_ua'][corner]:g} uA against "
                     f"{BIAS_NOMINAL['cp'] * 1e6:g} uA, {'beyond' if beyond else 'within'} the "
                     f"bias bench's own {BIAS_SPREAD * 100:.0f} % check)")
    failures = [line[2:] for line in section(corners_md, "Failures", what)
                if line.startswith("- ") and ", bias:" not in line]
    others = ("; the other failures it lists: " + "; ".join(f"`{f}`" for f in failures)
              if failures else "; it lists no other failure")
    out.append(f"At the crossed corners ff_hot (ff, 1.89 V, 125 C) and ss_cold (ss, 1.71 V, -40 C), "
               f"outside CI (doc/corners.md, `make corners`, the short block benches on transistors, "
               f"{run}), the bias block's currents sit {parts[0]} and {parts[1]} off their "
               f"nominal{others}. The datasheet's figures"
               f"{' other than those rows at their temperature points' if moved else ''} do not "
               f"cover those corners.")
    return " ".join(out)


def model_points(logs, c):
    """The model bench's three points of corner C's band: (where, vctrl, Kvco, bandwidth, pm)."""
    get = lambda name: figure(logs, "model", c, name)
    points = [("the lock point", get("op_vctrl_v"), get("op_kvco_mhz_per_v"), get("bandwidth_mhz"),
               get("phase_margin_deg"))]
    for tag, word in (("lo", "low"), ("hi", "high")):
        points.append((f"the band's {word} vctrl end", get(f"end_{tag}_vctrl_v"),
                       get(f"end_{tag}_kvco_mhz_per_v"), get(f"end_{tag}_bandwidth_mhz"),
                       get(f"end_{tag}_phase_margin_deg")))
    return points


def outside(value, row):
    m = margin(value, row)
    return m is not None and m < 0


def band_words(logs, rows):
    """What the band table says, corner by corner: the model's bandwidth and phase margin over
    the lock point and the band's vctrl ends against rows 3 and 4, the points outside them, and
    the fits to the transistors' and the model's step against the model's figure."""
    bw_row, pm_row, agree = rows["bandwidth"], rows["phase_margin"], rows["model_agreement"]
    out = []
    for c in CORNERS:
        points = model_points(logs, c)
        bws, pms = [p[3] for p in points], [p[4] for p in points]
        least_pm = min(points, key=lambda p: p[4])
        line = (f"- {c}: over the lock point and the band's vctrl ends the model's bandwidth runs "
                f"{min(bws):.2f} to {max(bws):.2f} MHz and its phase margin {min(pms):.1f} to "
                f"{max(pms):.1f} degrees (the least at {least_pm[0]}, {least_pm[1]:.3f} V).")
        for where, vctrl, kvco, bw, pm in points[1:]:
            if outside(bw, bw_row) or outside(pm, pm_row):
                line += (f" At {where} ({vctrl:.3f} V) Kvco is {kvco:.1f} MHz/V against "
                         f"{points[0][2]:.1f} at the lock point ({points[0][1]:.3f} V), and the "
                         f"model gives {bw:.2f} MHz and {pm:.1f} degrees, outside row 3 "
                         f"(bandwidth {limit_text(bw_row)} MHz, phase margin {limit_text(pm_row)} "
                         f"degrees). Row 3 is judged at the lock point that the chip reaches ({points[0][3]:.2f} MHz, "
                         f"{points[0][4]:.1f} degrees); a part whose bank puts its lock at that "
                         f"end would lock with that loop. This is printed, not a row.")
        out.append(line)
    fit_t = [figure(logs, "loop", c, "step_fit_bw_mhz") for c in CORNERS]
    fit_m = [figure(logs, "loop", c, "model_step_fit_bw_mhz") for c in CORNERS]
    bw = [figure(logs, "model", c, "bandwidth_mhz") for c in CORNERS]
    err = [figure(logs, "loop", c, "model_error_pct") for c in CORNERS]
    rel = lambda a, b: " / ".join(f"{(x / y - 1) * 100:+.1f}" for x, y in zip(a, b))
    slash = lambda xs, d=2: " / ".join(f"{x:.{d}f}" for x in xs)
    allowed = all(not outside(e, agree) for e in err)
    out.append(f"- The transistors' own step against the model, at {' / '.join(CORNERS)}: the "
               f"second-order fit to the transistors' step gives {slash(fit_t)} MHz against the "
               f"model's lock-point bandwidth of {slash(bw)} MHz ({rel(fit_t, bw)} %). The same fit "
               f"to the model's response gives {slash(fit_m)} MHz ({rel(fit_m, bw)} % from the "
               f"model's -3 dB figure: the part that the fit itself accounts for), and the "
               f"transistors' fit differs from it by {rel(fit_t, fit_m)} %: a gap between the model "
               f"and the transistors, which the model-agreement row ({limit_text(agree)} % on the "
               f"step; {slash(err, 1)} % here) {'allows' if allowed else 'does not allow'}.")
    return "\n".join(out)


def acquisition_block(acq_md):
    """The transistor loop closed from the park voltage, from doc/acquisition.md (`make
    acquire`, outside CI): its start as the record words it and its figures."""
    what = "doc/acquisition.md"
    lines = acq_md.splitlines()
    head = line_starting(lines, "Generated by", what)
    start = line_starting(lines, "Start:", what)
    fence = acq_md.split("```")
    if len(fence) < 3:
        raise DatasheetError(f"{what} has no block of figures")
    fig = parse_log(fence[1], what)
    get = lambda name: fig[name] if name in fig else (_ for _ in ()).throw(
        DatasheetError(f"{what} gives no {name}"))
    return (f"Acquisition from the park voltage, on transistors at tt (doc/acquisition.md, `make "
            f"acquire` at commit {generated_commit(head, what)}, outside CI; "
            f"{blocks_words(head)}). {start} The "
            f"output's largest deviation from its final frequency was {get('release_step_mhz'):.1f} "
            f"MHz; the edge offset stayed within 10 ps of its final mean from "
            f"{get('acquisition_ns'):.0f} ns after the first reference edge, and the loop bench's "
            f"settling test passed at {get('cycles_run'):.0f} reference cycles: over the last 20 "
            f"cycles mean offset {get('mean_offset_ps'):.2f} ps, rest offset "
            f"{get('rest_offset_ps'):.2f} ps, wander {get('lock_wander_ps'):.2f} ps peak to peak, "
            f"spur {get('ref_spur_dbc'):.1f} dBc, {get('f_lock_ppm'):+.1f} ppm off 2.40 GHz, "
            f"vctrl {get('vctrl_final_v'):.3f} V.")


def cold_start_block(logs):
    """The model's cold start at each corner (model bench) and the logic bench's slow cases
    (tt), from the run's logs. A corner whose cold start did not lock (cold_locked 0) says so."""
    locked = {c: figure(logs, "model", c, "cold_locked") == 1 for c in CORNERS}
    lock = {c: figure(logs, "model", c, "cold_start_us") for c in CORNERS}
    settle = {c: figure(logs, "model", c, "cold_settle_10ps_us") for c in CORNERS if locked[c]}
    shown = lambda c, d: f"{lock[c]:.{d}f}" if locked[c] else f"no lock in {lock[c]:.{d}f}"
    ends = " / ".join(f"{settle[c]:.3f}" if locked[c] else "-" for c in CORNERS)
    before = " / ".join(f"{lock[c] - settle[c]:.3f}" if locked[c] else "-" for c in CORNERS)
    lg = lambda name: figure(logs, "logic", "tt", name)
    return (f"In the model (the model bench: the logic with pok and the model's sampler twin, the "
            f"block parameters from the transistor blocks at each corner) lock came "
            f"{' / '.join(shown(c, 2) for c in CORNERS)} us after bias enable at "
            f"{' / '.join(CORNERS)}, and the reference-to-feedback edge offset stayed within 10 ps "
            f"of its final mean from {ends} us (`model.cold_settle_10ps_us`), {before} us before "
            f"lock. The logic "
            f"bench's cases at tt (the same model): a bank whose search ends on code 0 through the "
            f"fifth window, the slowest search, locked {lg('edge_code0_lock_us'):.3f} us after the "
            f"reset's release (the cold start {lg('cold_start_lock_us'):.3f} us); with the pump at "
            f"a quarter of its current lock came {lg('pump_quarter_lock_delay_us'):.3f} us after "
            f"the cold start's; with the pump dead lock never rose (the longest run in phase "
            f"{lg('pump_dead_phase_run_max'):.0f} reference edges, against the 32 that lock needs; "
            f"the oscillator {lg('pump_dead_track_f_pct'):+.3f} % off 2.40 GHz over its first "
            f"TRACK span) and the logic stopped in FAIL, cal_fail high, "
            f"{lg('pump_dead_fail_us'):.3f} us after the release.")


PACKAGE_ROWS = (("ref_spur_dbc", "reference spur (dBc)", 1), ("static_phase_error_ps", "static phase error (ps)", 2),
                ("lock_wander_ps", "wander, last 20 cycles (ps)", 2), ("cycles_run", "reference cycles to settle", 0),
                ("supply_ripple_mv", "supply ripple at the macro's pins, peak to peak (mV)", 1))


def package_block(pkg_md, rows):
    """The spur through the package model, from doc/package_spur.md (`make spur-package`,
    outside CI): its table's figures beside the ideal supply's, against rows 5 and 2."""
    what = "doc/package_spur.md"
    lines = pkg_md.splitlines()
    head = line_starting(lines, "Generated by", what)
    fig = table_figures(first_table(lines, what), what)
    out = [f"From doc/package_spur.md (`make spur-package` at commit {generated_commit(head, what)}, "
           f"tt, outside CI; {blocks_words(head)}):", "",
           "| Figure (tt) | Ideal supply | Through the package |", "|---|---|---|"]
    for name, label, digits in PACKAGE_ROWS:
        if name not in fig:
            raise DatasheetError(f"{what} gives no {name}")
        cells = [("-" if v is None else f"{v:.{digits}f}") for v in (fig[name].get("ideal"), fig[name].get("package"))]
        out.append(f"| {label} | {cells[0]} | {cells[1]} |")
    spur, spe = fig["ref_spur_dbc"]["package"], fig["static_phase_error_ps"]["package"]
    spur_row, spe_row = rows["ref_spur"], rows["static_phase_error"]
    out += ["", f"Through the package the spur is {spur:.1f} dBc against row 5's "
            f"{limit_text(spur_row)} dBc ({'met' if not outside(spur, spur_row) else 'missed'}), "
            f"the static phase error {spe:.2f} ps against row 2's {limit_text(spe_row)} ps "
            f"({margin(spe, spe_row):.1f} ps inside), and the supply at the macro's pins swings "
            f"{fig['supply_ripple_mv']['package']:.0f} mV peak to peak at lock. Its spectrum at "
            f"lock was not taken, and the record gives no sideband at other offsets."]
    return "\n".join(out)


def characterisation_block(char_md, heading, table=False):
    """The Source and Run line of doc/characterisation.md's section HEADING (`make
    characterise`, outside CI), and with TABLE its first table, as that file gives them."""
    what = f"doc/characterisation.md, section \"{heading}\""
    lines = section(char_md, heading, "doc/characterisation.md")
    source = line_starting(lines, "Source:", what)
    out = f"From {what} (`make characterise`, outside CI). {source}"
    if source.endswith(":"):   # the runs that it lists under it
        after = lines[lines.index(source) + 1:]
        while after and not after[0].strip():
            after = after[1:]
        items = []
        for line in after:
            if not line.startswith("- "):
                break
            items.append(line)
        if not items:
            raise DatasheetError(f"{what}: its Source line promises a list that is not there")
        out += "\n\n" + "\n".join(items)
    if table:
        first_table(lines, what)
        out += "\n\n" + "\n".join(table_lines(lines))
    return out


def crossed_block(dcc_md, row):
    """The drawn corrector without mismatch at slow transistors, -40 C, from the record
    DCC_MD (doc/dcc-corners.md, `make dcc-corners`) against the duty row ROW's limit."""
    facts = runfacts.crossed_duty(dcc_md)
    place, source = runfacts.crossed_place(facts), runfacts.crossed_source(facts)
    if facts["value"] > row["max"]:
        return f"Without mismatch it fails too at {place}: {facts['value']:g} % off 50 % ({source})."
    return (f"Without mismatch at {place} it is {facts['value']:g} % off 50 %, within the row's "
            f"{row['max']:g} % ({source}).")


def vth_block(logs):
    """The corrected duty's sensitivity to the receiver's threshold: duty_vth_shift_50mv_pct
    over every corner and sample that the corrector bench ran."""
    runs = logs.get("dcc", {})
    if not runs:
        raise DatasheetError("bench dcc left no log")
    shifts = {where: figure(logs, "dcc", where, "duty_vth_shift_50mv_pct") for where in runs}
    most = max(shifts, key=shifts.get)
    least = min(shifts, key=shifts.get)
    label = lambda w: place_text(*where_label(w))
    return (f"The output duty against the receiver's threshold (the corrector bench at each corner "
            f"and mismatch sample, at its 50 % input point: clk_out's duty read 50 mV below and "
            f"above vdd/2 against its duty at vdd/2, the larger shift, "
            f"`dcc.duty_vth_shift_50mv_pct`): {shifts[least]:.3f} to {shifts[most]:.3f} % over "
            f"the {len(shifts)} runs, the most at {label(most)}. A receiver whose threshold sits "
            f"off vdd/2 thus sees that much more duty error than the duty row's figure.")


def attempt_records(failures):
    """The duty row's recorded attempts: doc/failures/dcc-mismatch-attempt-N.md, by N."""
    found = sorted((int(m.group(1)), p.name) for p in Path(failures).glob("dcc-mismatch-attempt-*.md")
                   if (m := re.fullmatch(r"dcc-mismatch-attempt-([0-9]+)\.md", p.name)))
    return found


def row_miss_text(values, row):
    """A missed row's worst in words (not the duty row, which duty_text gives)."""
    entries = [(v, u, *where_label(w)) for n, w, v, u in values if n == row["name"] and v is not None]
    value, unit, corner, temp, sample = worst_of(entries, row)
    return f"worst {fmt(value)} {unit} at {place_text(corner, temp, sample)} against {limit_text(row)}"


def notmet_block(values, rows, dcc_values, dcc_rows, pending, failures, record, verdicts, logs, voided):
    """What is not met: each row that misses in either configuration (its worst, and for the
    duty row every sample; for a row of the whole IP judged at temperature points that has no
    value, its points from LOGS and VOIDED in words), each key of signoff/pending that is not
    a row (faults, CI's bars), and CI's cost against its bars."""
    out = []
    attempts = attempt_records(failures)
    for config, vals, spec in (("the whole IP's configuration (signoff/athalf.toml)", values, rows),
                               ("the drawn corrector's configuration (signoff/athalf_dcc.toml)",
                                dcc_values, dcc_rows)):
        for name, row in spec.items():
            if row.get("stretch") or ("min" not in row and "max" not in row):
                continue
            entries = [(v, u, *where_label(w)) for n, w, v, u in vals if n == name and v is not None]
            if not entries and spec is rows and row.get("at", {}).get("temp") is not None:
                words = runfacts.points_text(row, runfacts.point_figures(logs, voided, row))
                out.append(f"- **{row['about']}** (`{name}`), in {config}: {words} (judged at "
                           f"temperature points, and signoff writes no value for the row when one "
                           f"of them gives none; signoff/pending gives the reason; section \"The "
                           f"loop across its band\", table \"{TEMPERATURE_TITLE}\", gives each "
                           f"point).")
                continue
            if not entries:
                out.append(f"- **{row['about']}** (`{name}`), in {config}: no figure in this run "
                           f"(signoff's error: a run gave no value; signoff/pending gives the "
                           f"reason).")
                continue
            if not outside(worst_of(entries, row)[0], row):
                continue
            if name == "duty":
                words = runfacts.duty_text(runfacts.duty_facts(vals, row))
                if attempts:
                    words += (f". {attempts[-1][0]} attempts, recorded in doc/failures/"
                              + ", ".join(n for _, n in attempts)
                              + " (the first is the design as first built)")
            else:
                words = row_miss_text(vals, row)
            stretch = [r for r in spec.values() if r.get("stretch") and r["figure"] == row["figure"]]
            for s in stretch:
                ent = [(v, u, *where_label(w)) for n, w, v, u in vals if n == s["name"] and v is not None]
                if ent and outside(worst_of(ent, s)[0], s):
                    words += f"; the stretch row `{s['name']}` ({limit_text(s)}) is missed too"
            out.append(f"- **{row['about']}** (`{name}`), in {config}: {words}.")
    keys = runfacts.pending_keys(pending)
    held = {"SIGNOFF OPEN": "; with SIGNOFF OPEN all that failed in this run is on that list",
            "SIGNOFF PASS": "", "SIGNOFF FAIL": "; the run ended SIGNOFF FAIL"}[verdicts["athalf"]]
    faults = [k.split(":", 2)[2] for k in keys if k.startswith("athalf:faults:")]
    for fault in faults:
        out.append(f"- **A planted fault not caught**: `{fault}`, listed in signoff/pending with "
                   f"its reason{held}.")
    bars = [k for k in keys if k.startswith("ci_")]
    out.append(f"- **CI's bars**: {runfacts.cost_text(record)} signoff/pending lists "
               + (", ".join(f"`{k}`" for k in bars) if bars else "no CI bar")
               + "; doc/failures/ci-slower-machine.md records the attempts.")
    return "\n".join(out)


def open_block(logs, rows):
    """Printed, not rows, and open: the model points outside rows 3 and 4, the largest gap of
    the transistors' step fit from the model's, and the locked frequency against the loop
    bench's own check."""
    out = []
    for c in CORNERS:
        for where, vctrl, kvco, bw, pm in model_points(logs, c)[1:]:
            if outside(bw, rows["bandwidth"]) or outside(pm, rows["phase_margin"]):
                out.append(f"the {c} loop at {where} ({bw:.2f} MHz, {pm:.1f} degrees in the model; "
                           f"section \"The loop across its band\")")
    gaps = [(figure(logs, "loop", c, "step_fit_bw_mhz") / figure(logs, "loop", c, "model_step_fit_bw_mhz") - 1) * 100
            for c in CORNERS]
    out.append(f"the gap between the transistors' and the model's step responses ("
               f"{min(gaps):+.1f} to {max(gaps):+.1f} % in the fitted bandwidth)")
    ppm = {c: figure(logs, "loop", c, "f_lock_ppm") for c in CORNERS}
    far = max(ppm, key=lambda c: abs(ppm[c]))
    inside = abs(ppm[far]) <= F_LOCK_PPM
    out.append(f"the locked frequency's largest offset, {ppm[far]:+.1f} ppm off 2.40 GHz at {far} over "
               f"the last 20 cycles, {'inside' if inside else 'outside'} the loop bench's own "
               f"{F_LOCK_PPM:g} ppm check by {abs(F_LOCK_PPM - abs(ppm[far])):.1f} ppm")
    return "Printed, not rows, and open: " + "; ".join(out) + "."


def tables(build, doc=DOC, pending_path=ROOT / "signoff" / "pending"):
    """{marker name: block text} and the run's label, from the .ci/run whose build/ is BUILD
    and the committed records under DOC."""
    build = Path(build)
    record = runfacts.read_record(build)
    verdicts = {name: runfacts.verdict(build, name) for name in CONFIGS}
    spec_rows = {r["name"]: r for r in limits(ROOT / "signoff" / "athalf.limits.toml")}
    dcc_rows = {r["name"]: r for r in limits(ROOT / "signoff" / "athalf_dcc.limits.toml")}
    values = read_values(build / "signoff" / "athalf" / "spec" / "values.csv")
    logs = read_logs(build / "signoff" / "athalf" / "spec")
    voided = read_voided(build / "signoff" / "athalf" / "spec")
    dcc_values = read_values(build / "signoff" / "athalf_dcc" / "spec" / "values.csv")
    dcc_logs = read_logs(build / "signoff" / "athalf_dcc" / "spec")
    doc = Path(doc)
    char_md = doc_text(doc / "characterisation.md")
    blocks = {"run": run_block(record, verdicts),
              "conditions": conditions_block(verdicts, doc_text(doc / "corners.md"), spec_rows),
              "rows": rows_table(values, spec_rows, logs, voided),
              "rows_dcc": rows_table(dcc_values, dcc_rows, dcc_logs),
              "band": band_table(logs) + "\n\n" + temperature_table(logs, voided, spec_rows),
              "band_words": band_words(logs, spec_rows),
              "lock": lock_table(logs),
              "acquisition": acquisition_block(doc_text(doc / "acquisition.md")),
              "cold_start": cold_start_block(logs),
              "vco": vco_table(logs),
              "kvco_source": characterisation_block(char_md, "Kvco against vctrl"),
              "pump_source": characterisation_block(char_md, "The pump's currents and mismatch over its output range", table=True),
              "power_source": characterisation_block(char_md, "Power by block at tt", table=True),
              "package": package_block(doc_text(doc / "package_spur.md"), spec_rows),
              "jitter": jitter_table(logs),
              "duty_source": characterisation_block(char_md, "The duty sweep, uncorrected beside corrected"),
              "duty_crossed": crossed_block(doc_text(doc / "dcc-corners.md"), dcc_rows["duty"]),
              "vth": vth_block(logs),
              "unlocked": unlocked_table(logs),
              "flow": flow_table(logs),
              "notmet": notmet_block(values, spec_rows, dcc_values, dcc_rows, doc_text(pending_path),
                                     doc / "failures", record, verdicts, logs, voided),
              "open": open_block(logs, spec_rows)}
    return blocks, runfacts.run_label(record)


def markers(name):
    return (f"<!-- datasheet {name}: generated by `python3 -m athalf.datasheet` from build/ -->",
            f"<!-- end of datasheet {name} -->")


def fill(text, name, table, run):
    """TEXT with block NAME replaced by TABLE and the line naming RUN."""
    start, end = markers(name)
    try:
        return readme.between(text, start, end, f"Generated from {run}.\n\n{table.strip()}")
    except ValueError as error:
        raise DatasheetError(f"the datasheet's block {name}: {error}") from None


# The blocks made from the committed records of runs outside CI alone (each names its run).
RECORD_BLOCKS = ("acquisition", "kvco_source", "pump_source", "power_source", "package", "duty_source",
                 "duty_crossed")
RECORD_WORDS = "the committed record that it names (its own run, outside CI)"


def write(text, build, doc=DOC, pending_path=ROOT / "signoff" / "pending"):
    """TEXT (the datasheet) with every block filled from BUILD; a block whose markers TEXT
    lacks fails, and so does a marker in TEXT that no block fills."""
    blocks, run = tables(build, doc, pending_path)
    for name, table in blocks.items():
        text = fill(text, name, table, RECORD_WORDS if name in RECORD_BLOCKS else run)
    stray = set(re.findall(r"<!-- datasheet (\w+):", text)) - set(blocks)
    if stray:
        raise DatasheetError(f"the datasheet has markers that no block fills: {', '.join(sorted(stray))}")
    return text


def main(argv):
    return runfacts.regenerate(argv, "athalf.datasheet", DATASHEET, write, ROOT / "build")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
