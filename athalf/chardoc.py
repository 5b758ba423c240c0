"""doc/characterisation.md and its plots from athalf.characterise's records.

    write(records, command) -> the list of failures (empty when every part has its figures)

RECORDS: {job: record} as athalf.characterise writes them (build/characterise/JOB.json):
each with job, commit, tree, command, started and seconds, and either result (naming its
cells: source) or error. A part whose record is missing, holds an error or lacks its tree
or its source is listed under Failures, and its table and plot are left out (an old plot of
it is removed, so that no plot outlives its figures). Each plot's footer is its runs' label
(athalf.runlabel.label: the jobs' command, their tree, the corners, the cells).
"""
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from . import blockparams, plots, runlabel, search
from .corners import ROOT

DOC = ROOT / "doc" / "characterisation.md"
PLOTS = {"power": "power.png", "kvco": "kvco.png", "pump": "pump.png", "duty": "duty.png"}
CORNERS = ("tt", "ss_hot", "ff_cold")
COMMAND = "python3 -m athalf.characterise --one"


class DocError(RuntimeError):
    pass


def _run(record):
    return (f"`{record.get('command', '?')}` at commit {record.get('commit', '?')}, "
            f"{record.get('started', '?')}, {record.get('seconds', 0):.0f} s")


def _ok(records, jobs, missed):
    """Whether every job of JOBS has a result, its tree and its source (each of a duty
    record's runs its own); a failure is added to MISSED."""
    good = True
    for job in jobs:
        record = records.get(job) or {"error": "no record"}
        if "result" not in record:
            missed.append(f"{job}: {record.get('error', 'no result')}")
            good = False
            continue
        result = record["result"]
        named = [result] if "runs" not in result else list(result["runs"].values())
        if not record.get("tree") or not all(r.get("source") for r in named):
            missed.append(f"{job}: the record names no tree or no source (cells): a record "
                          "made before they were recorded; run its job again")
            good = False
    return good


def sources(recs):
    """The cells of RECS' results (athalf.characterise's source), each once, in order."""
    found = []
    for rec in recs:
        result = rec["result"]
        for r in [result] if "runs" not in result else result["runs"].values():
            if r["source"] not in found:
                found.append(r["source"])
    return found


def plot_label(recs):
    """The footer of a plot made from the records RECS: their jobs' command, their trees,
    their corners and their cells (runlabel.label)."""
    jobs = [rec["job"] for rec in recs]
    if all(rec.get("command") == f"{COMMAND} {job}" for rec, job in zip(recs, jobs)):
        command = f"{COMMAND} {' / '.join(jobs)}"
    else:
        command = "; ".join(rec.get("command", "?") for rec in recs)
    corners = ", ".join(dict.fromkeys(rec["result"]["corner"] for rec in recs))
    trees = ", ".join(sorted({rec["tree"] for rec in recs}))
    return runlabel.label(command, corners, "; ".join(sources(recs)), tree_name=trees)


def _clear(folder, part):
    path = Path(folder) / PLOTS[part]
    if path.exists():
        path.unlink()


def block_label(path, cell):
    return f"{path} ({cell})"


def power_section(rec, folder):
    r = rec["result"]
    blocks = r["blocks"]
    rows = ["| Block (instance) | Cell | Current (mA) | Power (mW) | Share (%) |", "|---|---|---|---|---|"]
    for path, b in blocks.items():
        rows.append(f"| {path} | {b['cell']} | {b['ma']:.4f} | {b['mw']:.4f} | {b['mw'] / r['sum_mw'] * 100:.2f} |")
    rows.append(f"| **sum** | | {r['sum_mw'] / r['vdd']:.4f} | **{r['sum_mw']:.4f}** | 100 |")
    fbdiv = sum(b["mw"] for p, b in blocks.items() if p.startswith("xfbdiv."))
    dcc = sum(b["mw"] for p, b in blocks.items() if p.startswith("xdcc."))
    ref4 = sum(b["mw"] for p, b in blocks.items() if p in ("xrd1", "xrd2"))
    text = [
        "## Power by block at tt",
        "",
        f"Source: {r['source']} (as every sign-off bench simulates them). Run: {_run(rec)}.",
        "",
        f"benches/power.sp: the macro parked (hold high, vctrl held by the pump's park buffer, the "
        f"reference at 200 MHz through 50 ohm, the corrector enabled, clk_out into 200 fF) in band "
        f"{r['band']}, trim code 100, at tt ({r['vdd']} V, 27 C), each block's vdd through its own 0 V "
        f"sense source (a copy of netlists/athalf.spice, fbdiv.spice and dcc.spice made by text: "
        f"athalf/characterise.py, sensed_levels). Each figure is vdd times the sense source's current "
        f"averaged over the last {r['window_cycles']} whole reference cycles "
        f"({r['window_ns'][0]:.2f} to {r['window_ns'][1]:.2f} ns) of {r['cycles']} run, once every "
        f"block's mean lay within 0.5 % (or 2 uA) of its mean over the {r['window_cycles']} cycles before. "
        f"A block's reference current (its ib diode, fed from its own vdd) counts in that block, not "
        f"in bias. In the window: vctrl {r['vctrl_v']:.4f} V, clk_out at {r['f_out_ghz']:.5f} GHz.",
        "",
        *rows,
        "",
        f"Groups: the feedback divider's six blocks {fbdiv:.4f} mW, the corrector's four cells "
        f"{dcc:.4f} mW, the reference's divide-by-4 {ref4:.4f} mW. The supply source's own current "
        f"gives {r['supply_mw']:.4f} mW (the sum's check).",
        "",
        f"Against the loop bench's power_mw at lock ({r['loop_power_mw']} mW at tt, the clean-clone CI "
        f"run at 18ee159, the corrector extracted there but the bias block still schematic): the sum "
        f"is {r['sum_mw'] - r['loop_power_mw']:+.4f} mW "
        f"({r['difference_pct']:+.2f} %). This run is parked, not locked, and two differences of the "
        f"parked state are each of that order (estimates, not measured apart): in hold the pump's "
        f"divider to vmid (53 + 47 kohm of res_xhigh_po from vdd, on only in hold; blocks/cp.spice) "
        f"draws about 18 uA (0.03 mW: the pump draws {blocks['xcp']['ma'] * 1e3:.1f} uA here, its "
        f"header's idle current at tt is 375 uA) and both its currents flow into the dummy branch, where at "
        f"lock they switch briefly into vctrl each cycle; and vctrl sits at the park voltage "
        f"({r['vctrl_v']:.4f} V) and not at the lock voltage (0.818 V at tt in that run), so clk_out "
        f"runs at {r['f_out_ghz']:.5f} GHz, {(r['f_out_ghz'] / 2.4 - 1) * 100:+.2f} % off 2.40 GHz, and the "
        "blocks that switch at its rate (the corrector's driver and comparator, the divider's first "
        "stages) draw that much more of their dynamic current.",
        "",
        "Settling checks (the whole supply over the last window and the one before):",
        "",
        "| Cycles | Power (mW) | Window before (mW) | Settled |",
        "|---|---|---|---|",
    ]
    for c in r["checks"]:
        text.append(f"| {c['cycles']} | {c['power_mw']:.4f} | {c['before_mw']:.4f} | {'yes' if c['settled'] else 'no'} |")
    text.append("")
    if "ngspice" in r:
        n = r["ngspice"]
        text += [f"ngspice: {n['timepoints']} time points, {n['iterations']} Newton iterations, "
                 f"{n['cpu_s']:.0f} s of CPU for the transient.", ""]
    bars = [(block_label(p, b["cell"]), b["mw"]) for p, b in blocks.items()]
    plots.power_plot(bars, Path(folder) / PLOTS["power"],
                     f"Athalf supply power by block, parked at tt, sum {r['sum_mw']:.3f} mW",
                     plot_label([rec]))
    text += [f"![Power by block](power.png)", ""]
    return text


def kvco_section(recs, folder):
    text = ["## Kvco against vctrl", "",
            f"Source: {'; '.join(sources(recs))} (the oscillator's deck loads the tank with "
            "dcc_pair and dcc_detector). Runs: " +
            "; ".join(f"{r['result']['corner']}: {_run(r)}" for r in recs) + ".",
            "",
            "athalf.blockparams' oscillator table (benches/model_vco.sp: the transistor oscillator, "
            "bank and coil in the loop's condition, each point its own transient, its mean vctrl "
            "measured): all 16 codes at 0.85 V, then the code nearest 2.40 GHz there, its neighbours "
            "and the end codes 0 and 15 at vctrl 0.40 to 1.30 V in steps of 0.10 V. Kvco is the "
            "frequency step between two neighbouring points over their measured mean vctrl step, "
            "placed at the middle of the two means (the table gives the nominal interval). The "
            "search's band is the code that the logic's band search (athalf/search.py, the rule of "
            "rtl/athalf_ctrl.sv) ends on from this run's 16 frequencies at 0.85 V.",
            ""]
    curves = {}
    for rec in recs:
        r = rec["result"]
        bands = r["bands"]
        corner = r["corner"]
        first = next(iter(bands.values()))
        mids = [f"{a:.2f}-{b:.2f}" for a, b in zip([0.40 + 0.1 * k for k in range(9)],
                                                    [0.50 + 0.1 * k for k in range(9)])]
        picked = search.search(r["park_f_hz"]).code
        text += [f"### {corner} (nearest band at 0.85 V: {r['nearest']}, "
                 f"{r['park_f_hz'][r['nearest']] / 1e9:.5f} GHz; the search's band: {picked})", "",
                 "Kvco (MHz/V) over each vctrl interval (V):", "",
                 "| Band | " + " | ".join(mids) + " | least | greatest |",
                 "|---|" + "---|" * (len(mids) + 2)]
        curves[corner] = {}
        for code, b in bands.items():
            k = b["kvco_mhz_per_v"]
            tag = band_tag(int(code), r["nearest"], picked)
            text.append(f"| {code}{tag} | " + " | ".join(f"{x:.1f}" for x in k) +
                        f" | {min(k):.1f} | {max(k):.1f} |")
            curves[corner][f"band {code}{tag}"] = (b["mid_v"], k)
        text += ["", "Frequency (GHz) at each point:", "",
                 "| Band | " + " | ".join(f"{v:.2f}" for v in [0.40 + 0.1 * k for k in range(len(first['f_hz']))]) + " |",
                 "|---|" + "---|" * len(first["f_hz"])]
        for code, b in bands.items():
            text.append(f"| {code} | " + " | ".join(f"{f / 1e9:.4f}" for f in b["f_hz"]) + " |")
        text.append("")
    plots.kvco_plot(curves, Path(folder) / PLOTS["kvco"],
                    "Athalf Kvco against vctrl (oscillator table); search's band: the code the "
                    "logic's search ends on at each corner", plot_label(recs))
    text += ["![Kvco against vctrl](kvco.png)", ""]
    return text


def band_tag(code, nearest, picked):
    """The tag of band CODE in the Kvco table and plot: " (search's band)" when the search
    ends on it, " (nearest)" when it is the nearest 2.40 GHz and the search's band is
    another, both when both."""
    tags = (["search's band"] if code == picked else []) + (["nearest"] if code == nearest else [])
    return f" ({', '.join(tags)})" if tags else ""


def pump_edges(v, up, dn):
    """Where each current falls 10 % below its value at 0.85 V, going up from there and going
    down (blockparams.compliance on the sweep): {(current, side): vctrl or None when it does
    not within the sweep}."""
    out = {}
    for name, i in (("up", up), ("dn", dn)):
        for side in ("dn", "up"):
            try:
                out[(name, side)] = blockparams.compliance(np.asarray(v), np.asarray(i) * 1e-6, side)
            except blockparams.BlockParamError as error:
                if "does not fall" not in str(error):
                    raise
                out[(name, side)] = None
    return out


def pump_section(recs, folder):
    text = ["## The pump's currents and mismatch over its output range", "",
            f"Source: {'; '.join(sources(recs))}. Runs: " +
            "; ".join(f"{r['result']['corner']}: {_run(r)}" for r in recs) + ".", "",
            "benches/cp.sp as athalf.pumpbench fills it (one pump with up held on, one with dn held "
            "on, both on one swept vctrl source through 0 V ammeters, ib from the bench's 20 uA "
            "sink, the default trim code 100), its DC sweep widened to 0.10 to 1.70 V in steps of "
            "0.05 V. Mismatch is (up - dn) / ((up + dn) / 2).", "",
            "| Corner | Worst mismatch, 0.40 to 1.30 V (%) | at (V) | Worst, 0.10 to 1.70 V (%) | at (V) |",
            "|---|---|---|---|---|"]
    for rec in recs:
        r = rec["result"]
        text.append(f"| {r['corner']} | {r['worst_in_range_pct']:+.2f} | {r['worst_in_range_at_v']:.2f} | "
                    f"{r['worst_pct']:+.1f} | {r['worst_at_v']:.2f} |")
    text += ["", "Where each current falls 10 % below its value at 0.85 V (blockparams.compliance on "
             "the sweep; '-': not within it):", "",
             "| Corner | up, going down (V) | up, going up (V) | dn, going down (V) | dn, going up (V) |",
             "|---|---|---|---|---|"]
    for rec in recs:
        r = rec["result"]
        e = pump_edges(r["vctrl_v"], r["up_ua"], r["dn_ua"])
        text.append(f"| {r['corner']} | " + " | ".join("-" if e[k] is None else f"{e[k]:.3f}" for k in
                                                       (("up", "dn"), ("up", "up"), ("dn", "dn"), ("dn", "up")))
                    + " |")
    text += ["", "| vctrl (V) | " + " | ".join(f"{r['result']['corner']} up (uA) | dn (uA) | mismatch (%)"
                                               for r in recs) + " |",
             "|---|" + "---|---|---|" * len(recs)]
    v = recs[0]["result"]["vctrl_v"]
    for k, x in enumerate(v):
        cells = []
        for rec in recs:
            r = rec["result"]
            cells.append(f"{r['up_ua'][k]:.3f} | {r['dn_ua'][k]:.3f} | {r['mismatch_pct'][k]:+.2f}")
        text.append(f"| {x:.2f} | " + " | ".join(cells) + " |")
    text.append("")
    curves = {r["result"]["corner"]: (r["result"]["vctrl_v"], r["result"]["up_ua"], r["result"]["dn_ua"],
                                      r["result"]["mismatch_pct"]) for r in recs}
    plots.pump_plot(curves, (0.40, 1.30), Path(folder) / PLOTS["pump"],
                    "Athalf pump: up and dn current and mismatch, trim 100", plot_label(recs))
    text += ["![The pump's currents and mismatch](pump.png)", ""]
    return text


def duty_section(rec, folder):
    r = rec["result"]
    runs = r["runs"]
    k = r["sample"]
    names = {"0": "tt nominal", str(k): f"tt sample {k}"}
    text = ["## The duty sweep, uncorrected beside corrected", "",
            f"Source: {'; '.join(sources([rec]))} (the cells that signoff handed the runs, read "
            "from each run's cells.spice; the drawn cells extracted from layout/dcc.py's GDS, "
            "capacitance only), signoff's own dcc bench "
            f"(athalf/dccbench.py). Run: {_run(rec)}, which ran:", ""]
    for key, run in runs.items():
        text.append(f"- {names.get(key, 'sample ' + key)}: `{run['command']}`, read back from "
                    f"{run['log']} (duty_error_pct {run['duty_error_pct']:.3f} %)")
    text += ["", f"Sample {k} is {r['sample_why']}; `--samples {k}` runs samples 1 to {k} with "
             f"signoff's fixed seeds, and only sample {k}'s log is read here. Uncorrected: the corrector's enable low "
             "(errp = errn); corrected: enabled. Input duty measured at the source (in_pct), output "
             "duty of clk_out at vdd/2 (raw_pct, out_pct); an uncorrected 0 or 100 % is a clk_out "
             "stuck low or high through the window (athalf/dccbench.py, clock_duty).", "",
             "| Nominal in (%) | " + " | ".join(f"{names.get(k, k)} in | uncorrected | corrected"
                                                  for k in runs) + " |",
             "|---|" + "---|---|---|" * len(runs)]
    points = next(iter(runs.values()))["points"]
    for j, p in enumerate(points):
        cells = [f"{run['in'][j]:.3f} | {run['raw'][j]:.3f} | {run['out'][j]:.3f}" for run in runs.values()]
        text.append(f"| {p:g} | " + " | ".join(cells) + " |")
    text.append("")
    plots.duty_plot({names.get(k, k): (run["in"], run["raw"], run["out"]) for k, run in runs.items()},
                    Path(folder) / PLOTS["duty"],
                    "Athalf corrector: clk_out duty against input duty, tt nominal and sample 4\n"
                    + "\n".join(run["command"] for run in runs.values()), plot_label([rec]))
    text += ["![Duty, uncorrected and corrected](duty.png)", ""]
    return text


def write(records, command, path=DOC, when=None):
    """Write PATH (and its plots beside it) from RECORDS; returns the failures."""
    folder = Path(path).parent
    when = when or datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    missed = []
    commits = sorted({r.get("commit") for r in records.values() if r.get("commit")})
    text = ["# Characterisation figures",
            "",
            "Generated by `make characterise` (athalf/characterise.py; athalf/chardoc.py writes this "
            f"file and its plots); do not edit by hand. This file was written by `{command}` at {when}, "
            f"from the records of runs at commit {', '.join(commits) or 'none'} (each part names its own). "
            "Outside CI. Every figure is from transistor netlists in ngspice: the schematics "
            "(blocks/*.spice) with the drawn cells (the bias block and the corrector's four cells "
            "of layout/dcc.py) extracted by `signoff extract`, capacitance only, as every bench of "
            "the sign-off simulates them, unless a part's Source line says otherwise. Each plot's "
            "footer names its runs' command, tree, corners and cells.",
            ""]
    if _ok(records, ["power_tt"], missed):
        text += power_section(records["power_tt"], folder)
    else:
        _clear(folder, "power")
    jobs = [f"kvco_{c}" for c in CORNERS]
    if _ok(records, jobs, missed):
        text += kvco_section([records[j] for j in jobs], folder)
    else:
        _clear(folder, "kvco")
    jobs = [f"pump_{c}" for c in CORNERS]
    if _ok(records, jobs, missed):
        text += pump_section([records[j] for j in jobs], folder)
    else:
        _clear(folder, "pump")
    if _ok(records, ["duty_tt"], missed):
        text += duty_section(records["duty_tt"], folder)
    else:
        _clear(folder, "duty")
    text += ["## Failures", ""]
    text += [f"- {m}" for m in missed] if missed else ["None: every part ran and gave its figures."]
    text.append("")
    Path(path).write_text("\n".join(text))
    return missed
