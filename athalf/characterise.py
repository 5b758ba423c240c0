"""Characterisation figures for the datasheet, outside CI: `make characterise`.

    python3 -m athalf.characterise                 every part, then doc/characterisation.md
                                                   and the plots doc/power.png, kvco.png,
                                                   pump.png, duty.png
    python3 -m athalf.characterise --part NAME ... the named parts only (power, kvco, pump,
                                                   duty), then the doc from every part's
                                                   last record
    python3 -m athalf.characterise --doc           the doc and plots from the records alone
    python3 -m athalf.characterise --one JOB OUT   one job (what the first runs), its record
                                                   written to OUT (JSON)

Each job is its own process and starts one ngspice at a time; the jobs (one a corner for
kvco and pump) run two at a time, so that at most two ngspice runs of this command run at
once, each on one thread (athalf.ngspice's .spiceinit, num_threads=1). Every run's length
is set by counts (reference cycles, transient stop times, sweep points), never by seconds;
seeds are fixed (the kit's nominal models, seed 1, and signoff's fixed mismatch seeds for
the duty samples). Records go to build/characterise/JOB.json with the command, the commit
and the time of the run that made them; the doc names them.

The cells. Every deck here takes the project's blocks/*.spice schematics, except that the
drawn cells (those that signoff/athalf.toml gives a layout: the bias block and the
corrector's four cells, dcc_pair, dcc_comparator, dcc_driver, dcc_detector) are their
extracted netlists, build/extracted/CELL.spice (`signoff extract signoff/athalf_dcc.toml
CELL`, capacitance only), as every bench of signoff/athalf.toml simulates them: the power
and the oscillator's tables (whose deck loads the tank with dcc_pair and dcc_detector) use
them; the pump's deck holds no drawn cell (its ib from the bench's 20 uA sink); the duty
sweep is signoff's own dcc bench, on the cells that signoff hands it. Each record's result
names its cells (source: athalf.runlabel.transistors of the netlist its decks read), and
each record holds the tree it ran on (tree: athalf.runlabel.tree), which the plots' labels
name.

Parts:
  power  tt: benches/power.sp, the macro parked (hold high, vctrl held at the park voltage
         by the pump's park buffer, the reference running at 200 MHz through 50 ohm, the
         corrector enabled, clk_out into 200 fF) in band POWER_BAND, with each block's vdd
         through its own 0 V sense source. The macro's levels are copied by text from
         netlists/athalf.spice, fbdiv.spice and dcc.spice (sensed_levels): each instance
         whose first port is vdd gets its own supply node, and nothing else is changed.
         An operating point first (its node voltages the transient's .nodeset), then a dry
         run of POWER_DRY whose tail-gate kick presets the oscillator's filtered tail gate
         (tail_kick; as the loop bench does: left alone it relaxes with some 180 ns,
         doc/failures/characterise-power-unsettled-start.md), then the transient in segments of POWER_SEGMENT reference cycles from POWER_FIRST on, until
         each block's mean over the last POWER_WINDOW whole reference cycles lies within
         POWER_TOL of its mean over the POWER_WINDOW before (settled), at most POWER_CAP
         cycles (not settled there: an error). Each block's power is vdd times its sense
         source's current averaged over the last POWER_WINDOW whole reference cycles
         (between rising reference crossings at vdd/2: blockparams.cycle_means); their sum
         must equal the supply's own (POWER_KCL), and it is set beside the loop bench's
         power_mw at lock (LOOP_POWER_MW).
  kvco   tt, ss_hot, ff_cold: athalf.blockparams' oscillator table (run_vco_points: the
         transistor oscillator in the loop's condition, each point its own transient and
         its mean vctrl measured): all 16 codes at the park voltage (0.85 V), then the
         code nearest 2.40 GHz there (athalf.search.nearest), its two neighbours and the
         end codes 0 and 15 at KVCO_POINTS (0.40 to 1.30 V, the pump's output range).
         Kvco between two neighbouring points is their frequency step over their measured
         mean vctrl step, at the middle of the two means (kvco_curve).
  pump   tt, ss_hot, ff_cold: benches/cp.sp as athalf.pumpbench fills it (its up-only and
         dn-only pumps on one swept vctrl source, ib from the 20 uA bench sink, the default
         trim code 100), its DC sweep widened to PUMP_SWEEP (0.10 to 1.70 V) and its trim
         steps left out: up and dn currents and (up - dn) / mean against vctrl
         (pump_curves); the worst mismatch over the pump's output range (0.40 to 1.30 V)
         and over the whole sweep.
  duty   tt: `signoff sim signoff/athalf.toml dcc --corner tt --samples 0 -j 1` (nominal)
         and `... --samples DUTY_SAMPLE -j 1` (samples 1 to DUTY_SAMPLE, the extracted
         corrector): each run's command.log read back (duty_figures: in_pct_N, raw_pct_N,
         out_pct_N of every point of athalf.dccbench.POINTS; a missing figure or an Error
         line fails), the nominal run and sample DUTY_SAMPLE (DUTY_SAMPLE_WHY) plotted.
A part that fails writes its error in its record and the command exits non-zero after the
doc lists it.
"""
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from . import blockparams, corners, dccbench, loopbench, ngspice, pumpbench, runlabel, search, waves

ROOT = corners.ROOT
WORK = ROOT / "build" / "characterise"
DOC = ROOT / "doc" / "characterisation.md"
CORNER_NAMES = ("tt", "ss_hot", "ff_cold")
PARTS = ("power", "kvco", "pump", "duty")
F_REF = 200e6
PERIOD = 1 / F_REF
STEP = loopbench.STEP            # 8.33 ps, the loop bench's step (50 a 2.40 GHz cycle)
# Power: the search's band at tt in the loop bench of the clean-clone CI run at 9ff1817
# (search_band 7, the nearest band there too).
POWER_BAND = 7
POWER_FIRST = 45                 # reference cycles before the first check
POWER_SEGMENT = 10               # cycles between checks
POWER_CAP = 125                  # at most this many cycles
POWER_WINDOW = 20                # whole reference cycles averaged (and compared with those before):
                                 # a multiple of 4, the period of the 50 MHz clocks' last stages
POWER_DRY = 11e-9                # the dry run that gives the tail gate's start-up kick
POWER_TOL = (0.005, 2e-6)        # settled: each block's mean within 0.5 % or 2 uA of the window before
POWER_KCL = 1e-4                 # the blocks' sum against the supply's current, relative
LOOP_POWER_MW = 14.105           # loop bench power_mw at tt at lock, clean-clone CI run at 18ee159
KVCO_POINTS = tuple(round(0.40 + 0.10 * k, 2) for k in range(10))
PARK_V = loopbench.PARK_V        # 0.85 V
PUMP_SWEEP = (0.10, 1.70, 0.05)
PUMP_RANGE = (0.40, 1.30)        # the pump's output range (doc/blocks.md)
_PUMP_DC = "dc Vc 0.40 1.30 0.05"
PUMP_SOURCE = "transistors: schematic (the pump alone, its ib from the bench's 20 uA sink)"
DUTY_SAMPLE = 2
DUTY_SAMPLE_WHY = ("the worst of the six mismatch samples at tt with the bias block drawn in wider "
                   "fingers: duty_error_pct 2.386 % in `signoff sim signoff/athalf.toml dcc "
                   "--corner tt` on the tree of bc954cb (doc/failures/bias-redraw-sample-draws.md)")
DUTY_LOG = ROOT / "build" / "signoff" / "athalf.sim.dcc" / "spec" / "dcc"


class CharacteriseError(RuntimeError):
    pass


# ---------------------------------------------------------------- the cells

def cells_text(root=ROOT):
    """The cells of every deck here: blocks/*.spice, the drawn cells (those that
    signoff/athalf.toml gives a layout: the bias block and the corrector's four cells)
    replaced by their extracted netlists (build/extracted/CELL.spice,
    athalf.ngspice.extracted_netlist_text); a missing one raises."""
    try:
        return ngspice.extracted_netlist_text(root)
    except ngspice.NgspiceError as error:
        raise CharacteriseError(f"{error} (make characterise does)") from None


# ---------------------------------------------------------------- power: the sensed levels

def _subckt(text, name):
    """(ports, body lines) of subcircuit NAME in TEXT; raises when it is not there once or a
    line continues another (+), which the copy by text does not follow."""
    found = re.findall(rf"(?ims)^\.subckt\s+{name}\b([^\n]*)\n(.*?)^\.ends\b", text)
    if len(found) != 1:
        raise CharacteriseError(f"subcircuit {name} is defined {len(found)} times, not once")
    ports, body = found[0]
    lines = body.split("\n")
    if any(line.startswith("+") for line in lines):
        raise CharacteriseError(f"subcircuit {name} has a continued line")
    return ports.split(), lines


def _nodes(line):
    """The words of a netlist line before its ';' comment."""
    return line.split(";", 1)[0].split()


def _sense(name, text, nested):
    """Subcircuit NAME of TEXT copied as NAME_sensed: every instance whose first node is vdd
    gets its own supply port vdd_INSTANCE (a nested level's ports added in front of its
    subcircuit name, NESTED: {cell: its sensed copy's supply ports}), and vdd leaves the
    port list. Returns (text, [(supply port, instance path, cell)]). Raises when vdd is left
    on any other line (a device or a wire load on vdd would escape the senses)."""
    ports, lines = _subckt(text, name)
    if "vdd" not in [p.lower() for p in ports]:
        raise CharacteriseError(f"subcircuit {name} has no vdd port")
    out, senses = [], []
    for line in lines:
        words = _nodes(line)
        if not words or line.lstrip().startswith("*"):
            out.append(line)
            continue
        if words[0][0].lower() == "x" and len(words) > 2 and words[1].lower() == "vdd":
            inst, cell = words[0].lower(), words[-1].lower()
            if cell in nested:
                extra = [f"{p}" for p, _, _ in nested[cell]]
                new = [words[0]] + words[2:-1] + [f"{inst}_{p}" for p in extra] + [f"{cell}_sensed"]
                senses += [(f"{inst}_{p}", f"{inst}.{path}", c) for p, path, c in nested[cell]]
            else:
                new = [words[0], f"vdd_{inst}"] + words[2:]
                senses.append((f"vdd_{inst}", inst, cell))
            out.append(" ".join(new))
            continue
        if "vdd" in [w.lower() for w in words[1:]]:
            raise CharacteriseError(f"subcircuit {name}: vdd on a line that is no block's supply: {line.strip()}")
        out.append(line)
    kept = [p for p in ports if p.lower() != "vdd"] + [p for p, _, _ in senses]
    head = f".subckt {name}_sensed {' '.join(kept)}"
    return "\n".join([head] + out + [f".ends {name}_sensed", ""]), senses


def sensed_levels(fbdiv, dcc, athalf):
    """The levels above the cells, copied by text from netlists/fbdiv.spice, dcc.spice and
    athalf.spice (FBDIV, DCC, ATHALF: their texts) with each block's vdd on its own port:
    (text of fbdiv_sensed, dcc_sensed and athalf_sensed, [(port, instance path, cell)] of
    athalf_sensed's supply ports, in its port order after the macro's own ports less vdd)."""
    f_text, f_senses = _sense("fbdiv", fbdiv, {})
    d_text, d_senses = _sense("dcc", dcc, {})
    a_text, a_senses = _sense("athalf", athalf, {"fbdiv": f_senses, "dcc": d_senses})
    return "\n".join([f_text, d_text, a_text]), a_senses


def macro_ports(athalf):
    ports, _ = _subckt(athalf, "athalf")
    return ports


def sense_lines(athalf, senses):
    """The bench's 0 V sense sources (vs_PORT from vdd to each supply node) and its
    instance of athalf_sensed on the macro's own net names."""
    ports = [p for p in macro_ports(athalf) if p.lower() != "vdd"]
    lines = [f"vs_{p} vdd {p} 0" for p, _, _ in senses]
    lines.append("xdut " + " ".join(ports + [p for p, _, _ in senses]) + " athalf_sensed")
    return "\n".join(lines)


def power_deck(header, cells, vdd, band, control, start=""):
    root = ROOT
    athalf = (root / "netlists" / "athalf.spice").read_text()
    levels, senses = sensed_levels((root / "netlists" / "fbdiv.spice").read_text(),
                                   (root / "netlists" / "dcc.spice").read_text(), athalf)
    coil = (root / "models" / "coil.spice").read_text()
    save = " ".join(["v(ref)", "i(vsupply)", "v(xdut.vctrl)", "v(clk_out)", f"v({loopbench.TAIL_GATE})"] +
                    [f"i(vs_{p})" for p, _, _ in senses])
    text = pumpbench.fill("power.sp", HEADER=header, CELLS="\n".join([cells, coil, levels]),
                          VDD=vdd, BAND=band, SENSES=sense_lines(athalf, senses), START=start,
                          SAVE=save, CONTROL=control)
    return text, senses


def cycle_block_means(t, ref, currents, vdd, window):
    """Each current's mean over the last WINDOW whole reference cycles (between rising
    crossings of REF at vdd/2) and over the WINDOW cycles before: ({name: (last, before)},
    the window's first and last edge). Raises when the record holds fewer than 2 WINDOW + 1
    rising edges."""
    edges = waves.crossings(t, ref, vdd / 2, "rise")
    if edges.size < 2 * window + 1:
        raise CharacteriseError(f"{edges.size} reference edges in the record, fewer than {2 * window + 1}")
    edges = edges[-(2 * window + 1):]
    out = {}
    for name, i in currents.items():
        _, means = blockparams.cycle_means(t, i, edges)
        out[name] = (float(np.mean(means[window:])), float(np.mean(means[:window])))
    return out, (float(edges[window]), float(edges[-1]))


def tail_kick(t, gate, window):
    """The tail gate's kick: its time-weighted mean over the last WINDOW of the record less
    its value at the record's start. Raises on a record shorter than twice WINDOW."""
    t, gate = np.asarray(t, dtype=float), np.asarray(gate, dtype=float)
    if t.size < 3 or t[-1] - t[0] < 2 * window or not np.all(np.isfinite(gate)):
        raise CharacteriseError("the dry run's record is too short or holds a NaN")
    late = t >= t[-1] - window
    return float(np.trapezoid(gate[late], t[late]) / (t[late][-1] - t[late][0]) - gate[0])


def settled(means, tol=POWER_TOL):
    """Whether every (last, before) pair of MEANS agrees within tol = (share, floor in A)."""
    share, floor = tol
    return all(abs(a - b) <= max(share * abs(a), floor) for a, b in means.values())


def run_power(folder, corner="tt"):
    corner = corners.CORNERS[corner]
    vdd = corner.vdd
    header = corners.header(corner)
    cells = cells_text()
    folder = Path(folder)
    op_text, senses = power_deck(header, cells, vdd, POWER_BAND, "op\nprint all")
    op_text = re.sub(r"(?m)^\.save .*$", "", op_text)       # the op prints every node
    start = loopbench._op_nodes(folder, op_text, "power_op")
    # The oscillator's filtered tail gate: the growing swing kicks it and it relaxes with
    # some 180 ns (the loop bench's closed_deck_start), which would take the first
    # hundreds of ns; a dry run of POWER_DRY gives the kick (its mean over the last
    # KICK_WINDOW less its value at t = 0), and the run presets the gate below its
    # operating point by it, as the loop bench does.
    dry, _ = power_deck(header, cells, vdd, POWER_BAND,
                        f"tran {STEP:.4g} {POWER_DRY:.4g} 0 {STEP:.4g}\n"
                        f"wrdata power_dry.dat v({loopbench.TAIL_GATE})", start)
    ngspice.run(dry, folder, "power_dry")
    t_dry, (gate,) = loopbench.rising(*ngspice.read_wrdata(folder / "power_dry.dat", 1))
    kick = tail_kick(t_dry, gate, loopbench.KICK_WINDOW)
    preset = float(gate[0]) - kick
    start += f"\n.ic v({loopbench.TAIL_GATE})={preset:.6g}\n"
    text, _ = power_deck(header, cells, vdd, POWER_BAND, "run", start)
    names = ["v(ref)", "i(vsupply)", "v(xdut.vctrl)", "v(clk_out)"] + [f"i(vs_{p})" for p, _, _ in senses]
    session = loopbench.Session(folder, "power", text)
    tdel = 0.7e-9
    checks = []
    try:
        cycles = POWER_FIRST
        while True:
            t_from = tdel + (cycles - 2 * POWER_WINDOW - 1) / F_REF
            if t_from > session.time:
                session.advance(t_from)
            session.advance(tdel + cycles / F_REF + 0.2e-9)
            t, columns = session.recent(names, t_from, "power_check.dat")
            vec = dict(zip(names, columns))
            currents = {p: vec[f"i(vs_{p})"] for p, _, _ in senses}
            currents["supply"] = -vec["i(vsupply)"]
            means, (t0, t1) = cycle_block_means(t, vec["v(ref)"], currents, vdd, POWER_WINDOW)
            done = settled(means)
            last, before = means["supply"]
            checks.append({"cycles": cycles, "power_mw": last * vdd * 1e3,
                           "before_mw": before * vdd * 1e3, "settled": done})
            moved = max((p for p in means if p != "supply"),
                        key=lambda p: abs(means[p][0] - means[p][1]) / max(abs(means[p][0]), 1e-9))
            checks[-1]["most_moved"] = [moved, means[moved][0] * 1e3, means[moved][1] * 1e3]
            print(f"# power: {cycles} reference cycles, {last * vdd * 1e3:.4f} mW (the window "
                  f"before {before * vdd * 1e3:.4f} mW), {'settled' if done else 'not settled'}; "
                  f"most moved: {moved} {means[moved][0] * 1e3:.5f} mA against "
                  f"{means[moved][1] * 1e3:.5f} mA", flush=True)
            if done or cycles >= POWER_CAP:
                break
            cycles = min(cycles + POWER_SEGMENT, POWER_CAP)
        cost = session.cost()
    finally:
        session.close(check=False)
    if not done:
        raise CharacteriseError(f"the parked macro has not settled in {POWER_CAP} reference cycles")
    window = (t >= t0) & (t <= t1)
    blocks = {path: {"cell": cell, "ma": means[p][0] * 1e3, "mw": means[p][0] * vdd * 1e3}
              for p, path, cell in senses}
    total = sum(b["mw"] for b in blocks.values())
    supply = means["supply"][0] * vdd * 1e3
    if abs(total - supply) > POWER_KCL * abs(supply):
        raise CharacteriseError(f"the blocks' sum {total:.6g} mW is not the supply's {supply:.6g} mW")
    clk = waves.crossings(t[window], vec["v(clk_out)"][window], vdd / 2, "rise")
    if clk.size < 2:
        raise CharacteriseError("clk_out has no two rising edges in the window")
    return {"corner": corner.name, "vdd": vdd, "band": POWER_BAND, "cycles": cycles,
            "source": runlabel.transistors(cells),
            "window_cycles": POWER_WINDOW, "window_ns": [t0 * 1e9, t1 * 1e9], "blocks": blocks,
            "sum_mw": total, "supply_mw": supply, "loop_power_mw": LOOP_POWER_MW,
            "difference_pct": (total - LOOP_POWER_MW) / LOOP_POWER_MW * 100,
            "vctrl_v": float(np.trapezoid(vec["v(xdut.vctrl)"][window], t[window]) / (t1 - t0)),
            "f_out_ghz": float((clk.size - 1) / (clk[-1] - clk[0]) / 1e9),
            "checks": checks, "ngspice": cost, "tail_kick_mv": kick * 1e3, "tail_preset_v": preset}


# ---------------------------------------------------------------- kvco

def kvco_curve(points):
    """Kvco between neighbouring points of one band: POINTS [(frequency Hz, mean vctrl V)]
    in the order of rising vctrl. Returns (middles V, Kvco Hz/V). Raises on fewer than two
    points, a mean vctrl that does not rise or a value that is not finite."""
    f = np.array([p[0] for p in points], dtype=float)
    v = np.array([p[1] for p in points], dtype=float)
    if f.size < 2 or not (np.all(np.isfinite(f)) and np.all(np.isfinite(v))):
        raise CharacteriseError("Kvco needs two or more finite points")
    if np.any(np.diff(v) <= 0):
        raise CharacteriseError("the points' mean vctrl does not rise")
    return 0.5 * (v[1:] + v[:-1]), np.diff(f) / np.diff(v)


def kvco_bands(row):
    """The bands whose Kvco is characterised: the code nearest 2.40 GHz at the park voltage
    on ROW (16 frequencies), its neighbours and the end codes 0 and 15, in order."""
    near = search.nearest(row)
    return sorted({c for c in (near - 1, near, near + 1, 0, 15) if 0 <= c <= 15}), near


def run_kvco(folder, corner):
    corner = corners.CORNERS[corner]
    header = corners.header(corner)
    cells = cells_text()
    folder = Path(folder)
    park = blockparams.run_vco_points(folder, header, cells, corner.vdd,
                                      [(c, PARK_V) for c in range(16)], "kvco_park")
    row = [park[(c, PARK_V)][0] for c in range(16)]
    bands, near = kvco_bands(row)
    table = blockparams.run_vco_table(folder, header, cells, corner.vdd, bands, KVCO_POINTS, "kvco")
    out = {"corner": corner.name, "vdd": corner.vdd, "nearest": near, "park_f_hz": row,
           "source": runlabel.transistors(cells), "bands": {}}
    for c in bands:
        pts = [table[(c, v)] for v in KVCO_POINTS]
        mid, k = kvco_curve(pts)
        out["bands"][str(c)] = {"vctrl_v": [p[1] for p in pts], "f_hz": [p[0] for p in pts],
                                "mid_v": mid.tolist(), "kvco_mhz_per_v": (k / 1e6).tolist()}
    return out


# ---------------------------------------------------------------- pump

def pump_deck(corner, sweep=PUMP_SWEEP):
    """benches/cp.sp as athalf.pumpbench fills it, with no trim steps (the trim lines stay at
    the default code 100) and its DC sweep of vctrl set to SWEEP (start, stop, step)."""
    vdd = corner.vdd
    text = pumpbench.fill("cp.sp", HEADER=corners.header(corner), NETLIST=pumpbench.netlist(), VDD=vdd,
                          IB=pumpbench.IB, TRIM="")
    if text.count(_PUMP_DC) != 1:
        raise CharacteriseError(f"benches/cp.sp has no line '{_PUMP_DC}' to widen")
    return text.replace(_PUMP_DC, "dc Vc {:g} {:g} {:g}".format(*sweep))


def pump_curves(v, i_mu, i_md):
    """Up and dn currents (A, flowing out of the pump) and (up - dn) / mean against vctrl
    from the sweep's ammeters: up = -i(Vmu), dn = i(Vmd). Raises when a current does not
    flow out of its pump (zero or the wrong sign) or a value is not finite."""
    v, up, dn = (np.asarray(x, dtype=float) for x in (v, i_mu, i_md))
    up = -up
    if not (v.shape == up.shape == dn.shape) or v.size < 2:
        raise CharacteriseError("the sweep's columns differ in length or hold one point")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(up)) and np.all(np.isfinite(dn))):
        raise CharacteriseError("the sweep holds a NaN")
    if np.any(up <= 0) or np.any(dn <= 0):
        raise CharacteriseError("the pump's up or dn current does not flow at every point")
    return v, up, dn, (up - dn) / ((up + dn) / 2)


def worst_mismatch(v, mism, lo=None, hi=None):
    """(value, vctrl) of the mismatch of largest magnitude over vctrl LO to HI (all when
    None), its sign kept (pumpbench.worst)."""
    v, mism = np.asarray(v, dtype=float), np.asarray(mism, dtype=float)
    pick = np.ones(v.shape, bool)
    if lo is not None:
        pick &= (v >= lo - 1e-9) & (v <= hi + 1e-9)
    if not np.any(pick):
        raise CharacteriseError(f"no sweep point between {lo} and {hi} V")
    k = pumpbench.worst(mism[pick])
    return float(mism[pick][k]), float(v[pick][k])


def run_pump(folder, corner):
    corner = corners.CORNERS[corner]
    folder = Path(folder)
    ngspice.run(pump_deck(corner), folder, "cp_wide")
    v, (mu, md, _, _, _) = ngspice.read_wrdata(folder / "cp_iv.dat", 5)
    v, up, dn, mism = pump_curves(v, mu, md)
    want = np.arange(PUMP_SWEEP[0], PUMP_SWEEP[1] + PUMP_SWEEP[2] / 2, PUMP_SWEEP[2])
    if v.size != want.size or np.max(np.abs(v - want)) > 1e-6:
        raise CharacteriseError(f"the sweep ran {v.size} points, not {want.size} from {PUMP_SWEEP[0]} V")
    w_in, at_in = worst_mismatch(v, mism, *PUMP_RANGE)
    w_all, at_all = worst_mismatch(v, mism)
    return {"corner": corner.name, "vdd": corner.vdd, "source": PUMP_SOURCE,
            "vctrl_v": v.tolist(), "up_ua": (up * 1e6).tolist(),
            "dn_ua": (dn * 1e6).tolist(), "mismatch_pct": (mism * 100).tolist(),
            "worst_in_range_pct": w_in * 100, "worst_in_range_at_v": at_in,
            "worst_pct": w_all * 100, "worst_at_v": at_all}


# ---------------------------------------------------------------- duty

def duty_figures(log):
    """The dcc bench's sweep from its printed LOG: {"in", "raw", "out": [% at each point of
    dccbench.POINTS]} and duty_error_pct. Raises on an Error line or a figure not printed."""
    if re.search(r"(?m)^\s*Error", log):
        raise CharacteriseError("the dcc bench's log holds an Error line: " +
                                re.search(r"(?m)^\s*Error.*$", log)[0][:200])
    found = ngspice.figures(log)
    out = {}
    for key in ("in", "raw", "out"):
        out[key] = ngspice.need(found, *[f"{key}_pct_{dccbench.label(p)}" for p in dccbench.POINTS])
    out["duty_error_pct"] = ngspice.need(found, "duty_error_pct")[0]
    out["points"] = list(dccbench.POINTS)
    return out


def _signoff_dcc(samples, jobs=1):
    command = ["signoff", "sim", "signoff/athalf.toml", "dcc", "--corner", "tt", "--samples",
               str(samples), "-j", str(jobs)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (WORK / f"duty_signoff_s{samples}.out").write_text(done.stdout + done.stderr)
    if not signoff_ran(done.returncode, done.stdout + done.stderr):
        raise CharacteriseError(f"{' '.join(command)}: exit {done.returncode}: {(done.stdout + done.stderr)[-300:]}")
    return " ".join(command)


def signoff_ran(code, output):
    """Whether a `signoff sim` run ran its bench to its figures: exit 0, or exit 1 with a row
    that its figures missed (the duty row at sample 4 misses its 1 %) and no line that
    speaks of an error, a void run, a crash, a failure or a time-out."""
    if code == 0:
        return True
    bad = re.search(r"(?im)\b(error|void(ed)?|crash(ed)?|fail(ed|s)?|time-?out|timed out)\b", output)
    missed = re.search(r"(?m)^row \S+, missed\b", output)
    return code == 1 and missed is not None and bad is None


def sample_log(root, sample):
    """The command.log of mismatch sample SAMPLE (0: nominal) under ROOT (signoff sim's
    spec/dcc folder); raises when there is none or more than one."""
    if sample == 0:
        found = [root / "tt" / "command.log"]
    else:
        found = sorted(p for p in root.glob(f"tt*{sample}/command.log")
                       if re.search(rf"(?<!\d){sample}$", p.parent.name))
    found = [p for p in found if p.is_file()]
    if len(found) != 1:
        raise CharacteriseError(f"{len(found)} command logs of sample {sample} under {root}")
    return found[0]


def run_cells(log):
    """The cells that the signoff run whose command.log is LOG simulated: cells.spice beside
    it (as signoff writes it for each run); raises when it is not there."""
    path = Path(log).parent / "cells.spice"
    if not path.is_file():
        raise CharacteriseError(f"{path} is missing: the run's cells can't be named")
    return path.read_text()


def run_duty(folder):
    folder = Path(folder)
    out = {"corner": "tt", "runs": {}, "sample": DUTY_SAMPLE, "sample_why": DUTY_SAMPLE_WHY}
    for sample, count in ((0, 0), (DUTY_SAMPLE, DUTY_SAMPLE)):
        command = _signoff_dcc(count)
        path = sample_log(DUTY_LOG, sample)
        log = path.read_text()
        (folder / f"duty_s{sample}.log").write_text(log)
        figs = duty_figures(log)
        figs["command"] = command
        figs["log"] = str(path.relative_to(ROOT))
        figs["source"] = runlabel.transistors(run_cells(path))
        out["runs"][str(sample)] = figs
    return out


# ---------------------------------------------------------------- jobs and records

SOURCES = ("athalf", "benches", "blocks", "netlists", "models", "layout", "signoff", "Makefile")


def jobs(parts):
    out = []
    for part in parts:
        if part in ("kvco", "pump"):
            out += [f"{part}_{c}" for c in CORNER_NAMES]
        elif part == "power":
            out.append("power_tt")
        else:
            out.append("duty_tt")
    return out


def run_job(job):
    part, corner = job.split("_", 1)
    folder = WORK / job
    folder.mkdir(parents=True, exist_ok=True)
    if part == "power":
        return run_power(folder, corner)
    if part == "kvco":
        return run_kvco(folder, corner)
    if part == "pump":
        return run_pump(folder, corner)
    if part == "duty":
        return run_duty(folder)
    raise CharacteriseError(f"unknown job {job}")


def one(job, out):
    for key in [k for k in os.environ if k.startswith("SIGNOFF_")]:
        del os.environ[key]             # the corner's own header and the project's cells
    started = time.monotonic()
    record = {"job": job, "commit": corners.commit(SOURCES), "tree": runlabel.tree(),
              "command": f"python3 -m athalf.characterise --one {job}",
              "started": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}
    try:
        record["result"] = run_job(job)
    except Exception as error:          # a part that can't make its figures: recorded
        record["error"] = f"{type(error).__name__}: {error}"
    record["seconds"] = round(time.monotonic() - started, 1)
    Path(out).write_text(json.dumps(record, indent=1))
    return 0 if "result" in record else 1


def run_jobs(names, workers=2):
    WORK.mkdir(parents=True, exist_ok=True)

    def go(job):
        out = WORK / f"{job}.json"
        if out.exists():
            out.unlink()
        done = subprocess.run([sys.executable, "-m", "athalf.characterise", "--one", job, str(out)], cwd=ROOT)
        print(f"# characterise: {job} ended with exit {done.returncode}", flush=True)
        return done.returncode

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(go, names))


def records():
    """Every job's last record, {job: record}; a job with no record gets an error record."""
    out = {}
    for job in jobs(PARTS):
        path = WORK / f"{job}.json"
        try:
            out[job] = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            out[job] = {"job": job, "error": f"no record ({error})"}
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--one"]:
        if len(argv) != 3 or argv[1] not in jobs(PARTS):
            print(f"Error: usage: python3 -m athalf.characterise --one {{{'|'.join(jobs(PARTS))}}} OUT.json")
            return 2
        return one(argv[1], argv[2])
    if argv[:1] == ["--part"]:
        parts = argv[1:]
    elif argv == ["--doc"]:
        parts = []
    elif not argv:
        parts = list(PARTS)
    else:
        parts = None
    if parts is None or any(p not in PARTS for p in parts) or (argv[:1] == ["--part"] and not parts):
        print("Error: usage: python3 -m athalf.characterise [--part power|kvco|pump|duty ... | --doc]")
        return 2
    if parts:
        run_jobs(jobs(parts))
    from . import chardoc
    missed = chardoc.write(records(), " ".join(["python3 -m athalf.characterise"] + argv))
    for line in missed:
        print(f"Error: {line}")
    print(f"characterise_failures = {len(missed)}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
