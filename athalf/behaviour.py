"""The behavioural loop: `python3 -m athalf.behaviour [--swap BLOCKS] [--corner NAME]`.

Closes the PLL on behavioural blocks (models/behaviour.spice: XSPICE PFD and
divide-by-12, a B-source pump; models/vco.va: the Verilog-A oscillator) around
the loop filter, to confirm the filter's sizing before transistor blocks go in.
`--swap cp,pfd,fbdiv,vco` puts the named transistor blocks in place of their
behavioural ones, one deck (benches/behaviour.sp) for every mix.

The loop filter is the real block blocks/lf.spice (res_high_po, cap_mim_m3_1,
the corner's kit models) when it exists, else (or with --ideal-lf) an ideal
R-C-C sized by athalf.loopmodel for Icp, Kvco, N = 12 and fc = 4.5 MHz. Icp is
100 uA unless the header of blocks/cp.spice states another; Kvco is 150 MHz/V
unless the header of blocks/vco.spice states a measured one. With the real
filter, the behavioural oscillator and pump put on vctrl the capacitance that
blocks/lf.spice's header counts in its C2 for the transistor varactors and
pump output (its tt figures, at every corner), and loopmodel's C2 holds them.

The run: vctrl parked at 0.85 V by hold until trel; the divider's first edge
lags the reference by --phase-error-ps; trap at a step of 1/50 of the
oscillator's period; --lock-cycles reference cycles to lock, then the
reference steps by --step-mhz and the run goes on --step-cycles more.

Figures (name = value):
  lock_wander_ps          peak to peak of the feedback edge's offset from the
                          reference edge over the last 20 reference cycles
                          before the step (athalf.waves.edge_offsets, wander)
  static_phase_error_ps   the absolute mean of those 20 offsets
  settle_time_ns          hold release to the last time the offset left a band
                          of 10 ps about its final mean (settle_1ps_ns: 1 ps)
  step_overshoot_pct, step_rise_ns
                          the output frequency's response to the reference
                          step (12 times 4 over each span of 4 feedback
                          periods, so that edge jitter weighs a quarter): overshoot and
                          10-90 % rise time; pred_* the same figures of
                          athalf.loopmodel's closed loop for the same Icp,
                          Kvco, N, R, C1, C2, averaged over the same periods
  step_misfit_pct         the largest difference between the two responses,
                          in % of the step
  model_fc_mhz, model_pm_deg, model_f3db_mhz
                          loopmodel's unity-gain frequency, phase margin and
                          closed-loop -3 dB bandwidth of that loop
  fit_fc_mhz, fit_pm_deg  the same two figures for the loop gain that fits the
                          simulated step best (loopmodel's loop with Icp Kvco
                          scaled by one factor, fit_gain)
"""
# The macro's model (models/athalf_model.spice) lives here too: model_params(measured)
# gives its .param lines from athalf.blockparams.measure's figures, and run_model runs it
# with the logic's ports driven by sources (the loop bench's comparison with the
# transistors, and the model bench's step) and returns the feedback edges and vctrl.
import argparse
import json
import math
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy import optimize

from . import corners, fits, loopmodel, ngspice, waves

ROOT = corners.ROOT
F_REF = 200e6
N_DIV = 12
F_OUT = F_REF * N_DIV
STEP = 1 / (F_OUT * 50)         # 8.33 ps: 1/50 of the oscillator's period
LAST = 20                       # reference cycles judged at lock
AVERAGE = 4                     # feedback periods a point of the frequency step response
PARK_V = 0.85                   # vctrl that hold parks (doc/blocks.md)
ICP = 100e-6                    # pump current unless blocks/cp.spice says otherwise
KVCO = 150e6                    # Hz/V unless blocks/vco.spice says otherwise
FC = 4.5e6                      # the loop's unity-gain frequency for the ideal filter
TEDGE = 50e-12                  # reference edge (rise and fall)
FB_DELAY = 47.0e-12              # behavioural divider: oscillator crossing to fb's middle
BLOCKS = ("cp", "lf", "pfd", "fbdiv", "vco")
OSDI = ROOT / "build" / "models" / "vco.osdi"
VA = ROOT / "models" / "vco.va"
NUMBER = r"([0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?)"
MIN_STEP = 1e-4                 # least relative output frequency step that analyse accepts


class BehaviourError(RuntimeError):
    pass


class HeaderError(BehaviourError, ValueError):
    """A block header that states a figure the parsers can't read."""


def osdi():
    """The compiled oscillator: build/models/vco.osdi, compiled from models/vco.va when stale."""
    if OSDI.is_file() and OSDI.stat().st_mtime >= VA.stat().st_mtime:
        return OSDI
    if not shutil.which("openvaf"):
        raise BehaviourError("openvaf is not on PATH and build/models/vco.osdi is missing or stale")
    OSDI.parent.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["openvaf", str(VA), "-o", str(OSDI)], capture_output=True, text=True)
    if done.returncode != 0 or not OSDI.is_file():
        raise BehaviourError(f"openvaf failed on {VA.name}: {(done.stdout + done.stderr)[-400:]}")
    return OSDI


def _header(path):
    """The leading comment lines of a block file, lower case."""
    lines = []
    for line in Path(path).read_text().split("\n"):
        if line.startswith("*"):
            lines.append(line[1:].lower())
        elif line.strip():
            break
    return lines


def _number(text, path, what):
    """A finite number from a header cell, else HeaderError."""
    try:
        value = float(text)
    except ValueError:
        value = float("nan")
    if not math.isfinite(value):
        raise HeaderError(f"{Path(path).name}: {what} is {text!r}, not a number")
    return value


def header_table(path, corner, column):
    """A figure from a table in a block's header: the row whose first word is the corner's
    name, under the heading that holds COLUMN (headings split at two spaces or more,
    rows at any space: a row holds one word a heading).
    None if the file is not there or no table has the column; HeaderError if the tables
    that have it have no row for the corner, or the row is garbled."""
    path = Path(path)
    if not path.is_file():
        return None
    lines = _header(path)
    tables = 0
    for k, line in enumerate(lines):
        heads = re.split(r"\s{2,}", line.strip())
        if not heads or heads[0] != "corner" or not any(column in h for h in heads):
            continue
        tables += 1
        index = [column in h for h in heads].index(True)
        for row in lines[k + 1:]:
            words = row.split()
            if not words:
                break
            if words[0] == corner:
                if len(words) != len(heads):
                    raise HeaderError(f"{path.name}: the {corner} row under {line.strip()!r} has "
                                      f"{len(words)} words for {len(heads)} headings")
                return _number(words[index], path, f"{column} at {corner}")
    if tables:
        raise HeaderError(f"{path.name}: its table of {column} has no row for {corner}")
    return None


def header_row(path, corner, label):
    """A figure from a table in a block's header whose columns are the corners: the first
    number under the corner's heading in the row that starts with LABEL (cells split at
    two spaces or more). None if the file or the row is not there; HeaderError if the
    row's table has no column for the corner, or the corner's cell is missing or holds
    no number."""
    path = Path(path)
    if not path.is_file():
        return None
    lines = _header(path)
    for k, line in enumerate(lines):
        heads = line.split()
        if not heads or not set(heads) <= set(corners.CORNERS):
            continue
        for row in lines[k + 1:]:
            cells = re.split(r"\s{2,}", row.strip())
            if not row.strip():
                break
            if not cells[0].startswith(label):
                continue
            if corner not in heads:
                raise HeaderError(f"{path.name}: the table of {label!r} has no column for {corner}")
            column = heads.index(corner)
            if len(cells) <= column + 1:
                raise HeaderError(f"{path.name}: the row {label!r} has no cell for {corner}")
            match = re.match(r"[-+]?" + NUMBER[1:-1], cells[column + 1])
            if not match:
                raise HeaderError(f"{path.name}: {label} at {corner} is {cells[column + 1]!r}, "
                                  "not a number")
            return _number(match[0], path, f"{label} at {corner}")
    return None


def vctrl_loads():
    """The capacitance that the transistor oscillator's varactors and the transistor pump's
    output put on vctrl (F), as blocks/lf.spice's header states them (its C2 counts them):
    the behavioural blocks put the same on vctrl, so that the loop keeps its second pole.
    Zero for a load that the header does not state; HeaderError for one stated in
    another unit of capacitance than pF, or stated twice with two values."""
    found = {"varactors": set(), "pump output": set()}
    path = ROOT / "blocks/lf.spice"
    if path.is_file():
        for line in _header(path):
            for name in found:
                for match in re.finditer(re.escape(name) + r"\s+" + NUMBER + r"\s*([a-z]*)", line):
                    if match[2] == "pf":
                        found[name].add(float(match[1]) * 1e-12)
                    elif match[2] in ("f", "ff", "nf", "uf"):
                        raise HeaderError(f"lf.spice: {name} {match[1]} {match[2]}: state it in pF")
    for name, values in found.items():
        if len(values) > 1:
            raise HeaderError(f"lf.spice states {name} {len(values)} times with unequal values")
    return tuple(next(iter(found[name]), 0.0) for name in ("varactors", "pump output"))


def loop_parameters(corner, ideal_lf=False):
    """Icp, Kvco, and the filter (ideal R, C1, C2, or None for the real block), with their sources."""
    name = corner.name
    icp = header_row(ROOT / "blocks/cp.spice", name, "icp up")
    icp = icp * 1e-6 if icp is not None else None
    kvco = header_table(ROOT / "blocks/vco.spice", name, "kvco")
    kvco = kvco * 1e6 if kvco is not None else None
    source = {"icp": "blocks/cp.spice header" if icp is not None else "default",
              "kvco": "blocks/vco.spice header" if kvco is not None else "default"}
    icp = ICP if icp is None else icp
    kvco = KVCO if kvco is None else kvco
    real_lf = (ROOT / "blocks/lf.spice").is_file() and not ideal_lf
    source["lf"] = "blocks/lf.spice" if real_lf else "ideal R-C-C from athalf.loopmodel"
    r, c1, c2 = loopmodel.size(icp, kvco, N_DIV, FC)
    return icp, kvco, (r, c1, c2), real_lf, source


def reference(tdel, period0, period1, t_step, tstop, vdd, edge=TEDGE):
    """A pwl reference: rising edges from tdel, period0 until t_step and period1 after it,
    rise and fall EDGE long; returns the source line and the edges' start times."""
    starts, t = [], tdel
    while t < tstop:
        starts.append(t)
        t += period0 if t < t_step else period1
    periods = [(starts[k + 1] - s) if k + 1 < len(starts) else period1 for k, s in enumerate(starts)]
    return pwl_pulses("vref refsrc 0", starts, periods, vdd, edge), np.array(starts)


PWL_GRID = 1e-15     # s: the grid of every pwl vertex time that pwl_pulses writes


def on_grid(t, grid=PWL_GRID):
    """The time T (s) rounded to GRID, as a pwl vertex's text (15 significant digits)."""
    return f"{round(t / grid) * grid:.15g}"


def pwl_pulses(head, starts, periods, vdd, edge):
    """A pwl source HEAD ("vNAME n+ n-") of rail to rail pulses: each rises from 0 at its
    start over EDGE and falls half its period later over EDGE. A pwl, not a pulse source:
    ngspice's pulse source missed the breakpoint at the end of some 5 ps rises (at the 2nd,
    4th and 12th of 21 reference edges of a model run), where the simulator then stepped over
    the whole edge and the model's PFD read the reference up to a step late
    (doc/failures/model_reference_pulse.md). Every pwl vertex is a breakpoint, and each is
    written on a 1 fs grid (PWL_GRID): starts summed period by period carry a rounding
    error of some 1e-19 s, and a vertex that far from another source's breakpoint at the
    same instant (a register write at 10.2 us) stalled the simulator there, time standing
    still with no error (doc/failures/model_phase_node.md)."""
    points = [] if starts and starts[0] == 0 else ["0 0"]
    for s, period in zip(starts, periods):
        points += [f"{on_grid(s)} 0", f"{on_grid(s + edge)} {vdd}",
                   f"{on_grid(s + period / 2)} {vdd}", f"{on_grid(s + period / 2 + edge)} 0"]
    lines = [f"{head} pwl("]
    for k in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[k:k + 8]))
    lines.append("+ )")
    return "\n".join(lines)


def blocks(swaps, icp, kvco, filt, real_lf, vth, count, phase0, vco_amp, vco_cm, loads=(0.0, 0.0)):
    """The instance lines of the loop and the files that they need; LOADS are the
    capacitances (F) that the behavioural oscillator and pump put on vctrl."""
    files = [ROOT / "models/behaviour.spice"]
    lines = []
    if "pfd" in swaps:
        files += [ROOT / "blocks/pfd.spice", ROOT / "blocks/lock_sampler.spice"]
        lines += ["xpfd vdd vss ref fb up upb dn dnb pfd",
                  "xls vdd vss ref fb up dn pok lock_sampler", "ccw_pok pok vss 10f"]
    else:
        lines.append(f"xpfd vdd vss ref fb up upb dn dnb pfd_beh vth={vth}")
    if "cp" in swaps:
        files.append(ROOT / "blocks/cp.spice")
        lines.append("xcp vdd vss up upb dn dnb vctrl ib_cp hold t0 t1 t2 cp")
    else:
        lines.append(f"xcp vdd vss up upb dn dnb vctrl ib_cp hold t0 t1 t2 cp_beh icp={icp:.6g} vpark={PARK_V}")
        if loads[1] > 0:
            lines.append(f"ccp_out vctrl vss {loads[1]:.4g}")
    if real_lf:
        files.append(ROOT / "blocks/lf.spice")
        lines.append("xlf vctrl vss lf")
    else:
        r, c1, c2 = filt
        lines.append(f"xlf vctrl vss lf_beh r={r:.6g} c1={c1:.6g} c2={c2:.6g}")
    if "vco" in swaps:
        files += [ROOT / "blocks/vco.spice", ROOT / "blocks/bank.spice", ROOT / "models/coil.spice"]
        lines += ["xvco vdd vss outp outn vctrl ib_vco vco",
                  "xbank vdd vss outp outn b0 b1 b2 b3 bank",
                  "xcoil outp outn coil"]
    else:
        lines += [f".model vco_beh athalf_vco f0={F_OUT:.6g} kvco={kvco:.6g} v0={PARK_V} "
                  f"amp={vco_amp} vcm={vco_cm} phase0={phase0}",
                  "nvco outp outn vctrl vss vco_beh",
                  f"cvco_var vctrl vss {loads[0]:.4g}" if loads[0] > 0 else "*",
                  "rib_vco vdd ib_vco 10k"]
    if "fbdiv" in swaps:
        for name in ("div2_cml", "cml2cmos", "div2_tspc", "div3_cmos"):
            files.append(ROOT / "blocks" / f"{name}.spice")
        files.append(ROOT / "netlists/fbdiv.spice")
        lines.append("xfbdiv vdd vss outp outn ib_cml fb fb50 fb200 fbdiv")
    else:
        # a transistor oscillator sets no step bound: the divider's input paces itself
        pace = " vpace=0.1" if "vco" in swaps else ""
        lines.append(f"xfbdiv vdd vss outp outn ib_cml fb fb50 fb200 fbdiv_beh count={count}{pace}")
    missing = [str(p.relative_to(ROOT)) for p in files if not p.is_file()]
    if missing:
        raise BehaviourError(f"the swap needs {', '.join(missing)}, not there yet")
    return "\n".join(lines), files


def fill(template, lines, words):
    """The deck: each line that is just @NAME@ replaced by LINES[NAME], and @NAME@ at the
    end of a command line (not a comment) by WORDS[NAME]; every mark must be used, and
    every mark on a command line filled."""
    out, used, unfilled = [], set(), set()
    for line in template.split("\n"):
        mark = re.fullmatch(r"@(\w+)@", line.strip())
        if mark and mark[1] in lines:
            out.append(lines[mark[1]])
            used.add(mark[1])
            continue
        if not line.startswith("*"):
            unfilled |= set(re.findall(r"@(\w+)@", line)) - set(words)
            for name, value in words.items():
                if f"@{name}@" in line:
                    line = line.replace(f"@{name}@", value)
                    used.add(name)
        out.append(line)
    unused = set(lines) | set(words)
    if unused - used:
        raise BehaviourError(f"benches/behaviour.sp has no place for {', '.join(sorted(unused - used))}")
    if unfilled:
        raise BehaviourError(f"benches/behaviour.sp has marks that nothing fills: {', '.join(sorted(unfilled))}")
    return "\n".join(out)


def read_data(path, columns):
    """A wrdata file written with wr_singlescale: time and COLUMNS vectors, each line one
    time point. WaveError if a line holds another number of columns or a word that is no
    number, if a value is not finite, or if time falls."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise BehaviourError(f"no data in {path}")
    rows = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(rows) < 2:
        raise waves.WaveError(f"{path} holds {len(rows)} time points, fewer than two")
    short = [k for k, row in enumerate(rows) if len(row) != columns + 1]
    if short:
        raise waves.WaveError(f"{path} line {short[0] + 1} holds {len(rows[short[0]])} columns, "
                              f"not {columns + 1}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise waves.WaveError(f"{path} holds a word that is no number: {error}") from None
    if not np.all(np.isfinite(data)):
        raise waves.WaveError(f"{path} holds a NaN or an infinity")
    if np.any(np.diff(data[:, 0]) < 0):
        raise waves.WaveError(f"{path}: time falls")
    # XSPICE's event steps can leave two rows at one printed time: keep the last of each.
    keep = np.concatenate([np.diff(data[:, 0]) > 0, [True]])
    data = data[keep]
    return data[:, 0], [data[:, k + 1] for k in range(columns)]


def _first_crossing(t, y, level):
    """The time where y first reaches LEVEL from below (linear interpolation); WaveError
    if it starts there or above, or never gets there."""
    t, y = _finite(t, y)
    k = np.nonzero(y >= level)[0]
    if k.size == 0:
        raise waves.WaveError(f"the response never reaches {level:g}")
    if k[0] == 0:
        raise waves.WaveError(f"the response starts at {y[0]:g}, not below {level:g}")
    k = k[0]
    return t[k - 1] + (level - y[k - 1]) * (t[k] - t[k - 1]) / (y[k] - y[k - 1])


def _finite(t, *values):
    """Time and value arrays of one length, finite, time strictly rising; else WaveError."""
    t = np.asarray(t, dtype=float)
    values = [np.asarray(v, dtype=float) for v in values]
    if t.ndim != 1 or t.size < 2 or any(v.shape != t.shape for v in values):
        raise waves.WaveError("time and values must be one-dimensional arrays of one length, two points or more")
    if not all(np.all(np.isfinite(a)) for a in (t, *values)):
        raise waves.WaveError("the data hold a NaN or an infinity")
    if np.any(np.diff(t) <= 0):
        raise waves.WaveError("time must rise strictly")
    return (t, *values)


def step_figures(t, y):
    """Overshoot (%) and 10-90 % rise time (s) of a normalised step response."""
    t, y = _finite(t, y)
    return 100 * (np.max(y) - 1), _first_crossing(t, y, 0.9) - _first_crossing(t, y, 0.1)


def predicted_average(icp, kvco, r, c1, c2, t_edges, t_step):
    """loopmodel's normalised frequency step response, averaged over the periods between
    the given feedback edges (the way the simulation's figure is made)."""
    span = t_edges[-1] - t_step
    grid = np.linspace(0, span, 20001)
    _, phase = loopmodel.step_response(icp, kvco, N_DIV, r, c1, c2, t_end=span, points=grid.size)
    y = phase / N_DIV                   # output frequency over its final step, against time
    area = np.concatenate([[0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(grid))])
    rel = np.clip(t_edges - t_step, 0, span)
    big_y = np.interp(rel, grid, area)
    return np.diff(big_y) / np.diff(t_edges)


def _windowed(icp, kvco, r, c1, c2, edges, t_s):
    """predicted_average over windows of AVERAGE feedback periods."""
    per = predicted_average(icp, kvco, r, c1, c2, edges, t_s) * np.diff(edges)
    area = np.concatenate([[0], np.cumsum(per)])
    return (area[AVERAGE:] - area[:-AVERAGE]) / (edges[AVERAGE:] - edges[:-AVERAGE])


def analyse(t, ref, fb, vctrl, vdd, trel, t_step, loop):
    """The figures of the module's docstring from the bench's waveforms (time t; ref, fb,
    vctrl), with the hold released at trel, the reference stepped at t_step (the start of
    its first edge of the new period) and loop = (Icp, Kvco, R, C1, C2) for the prediction."""
    t, ref, fb, vctrl = _finite(t, ref, fb, vctrl)
    mid = vdd / 2
    return analyse_edges(waves.crossings(t, ref, mid, "rise"), waves.crossings(t, fb, mid, "rise"),
                         t, vctrl, trel, t_step, loop)


def analyse_edges(t_ref, t_fb, t, vctrl, trel, t_step, loop, f_final=None):
    """analyse from the reference's and fb's rising edges (s) and vctrl's waveform.
    F_FINAL (Hz), when given, is the output frequency that the step ends at (N times the
    new reference frequency: a type-II loop's exact final value), in place of the mean over
    the last 20 feedback periods, for a run too short for a poorly damped loop to settle."""
    icp, kvco, r, c1, c2 = loop
    t, vctrl = _finite(t, vctrl)
    if not trel < t_step < t[-1]:
        raise BehaviourError(f"the hold release {trel:g} s and the step {t_step:g} s are not in order in a run to {t[-1]:g} s")
    t_ref = np.asarray(t_ref, dtype=float)
    t_fb = np.asarray(t_fb, dtype=float)
    if t_fb.ndim != 1 or t_fb.size < 2 or not np.all(np.isfinite(t_fb)) or np.any(np.diff(t_fb) <= 0):
        raise waves.WaveError("fb's edges must be finite and rise, two or more")
    times, offsets = waves.edge_offsets(t_ref, t_fb)
    before = times < t_step
    lock_t, lock_o = times[before], offsets[before]
    ptp, spe = waves.wander(lock_o, LAST)
    final = float(np.mean(lock_o[-LAST:]))
    out = {"lock_wander_ps": ptp * 1e12, "static_phase_error_ps": spe * 1e12,
           "mean_offset_ps": final * 1e12}
    after = lock_t >= trel
    if not np.any(after):
        raise BehaviourError("no reference edge with a feedback edge between the hold release and the step")
    out["first_offset_ps"] = float(lock_o[after][0] * 1e12)
    for band, name in ((10e-12, "settle_time_ns"), (1e-12, "settle_1ps_ns")):
        outside = np.nonzero(np.abs(lock_o - final) > band)[0]
        if outside.size == 0:
            out[name] = 0.0
        elif outside[-1] + 1 >= lock_t.size - LAST // 2:
            out[name] = float("nan")        # still outside near the end: not settled
        else:
            out[name] = (lock_t[outside[-1] + 1] - trel) * 1e9
    window = (t >= lock_t[-LAST]) & (t < t_step)
    # time-weighted: the simulator's steps crowd at the clock edges
    out["vctrl_lock_v"] = float(np.trapezoid(vctrl[window], t[window]) / np.ptp(t[window]))
    out["vctrl_ripple_mv"] = float(np.ptp(vctrl[window]) * 1e3)
    # Frequency step: the output frequency over each feedback period.
    f_out = N_DIV / np.diff(t_fb)
    stamp = t_fb[1:]
    # the reference's period changes at the first edge that starts at or after t_step
    t_s = t_step
    pre = (stamp < t_s) & (stamp > t_s - LAST / F_REF)
    post = stamp > t_s
    if np.count_nonzero(post) < 3 * LAST:
        raise BehaviourError("too few feedback edges after the reference step")
    if np.count_nonzero(pre) < LAST // 2:
        raise BehaviourError("too few feedback edges in the reference cycles before the step")
    f_i = float(np.mean(f_out[pre]))
    f_f = float(np.mean(f_out[post][-LAST:])) if f_final is None else float(f_final)
    if abs(f_f - f_i) < MIN_STEP * f_i:
        raise BehaviourError(f"the output frequency did not step: {f_i / 1e9:.6g} GHz before, "
                             f"{f_f / 1e9:.6g} GHz at the end")
    out["f_lock_ghz"] = f_i / 1e9
    out["f_step_ghz"] = f_f / 1e9
    # over AVERAGE feedback periods (an edge's timing error of e spreads over them, not
    # over one period), stamped at the window's middle; the prediction alike
    edges = t_fb[t_fb >= t_s - AVERAGE / F_REF]
    spans = edges[AVERAGE:] - edges[:-AVERAGE]
    y = (N_DIV * AVERAGE / spans - f_i) / (f_f - f_i)
    ts = 0.5 * (edges[AVERAGE:] + edges[:-AVERAGE]) - t_s
    over, rise = step_figures(ts, y)
    y_pred = _windowed(icp, kvco, r, c1, c2, edges, t_s)
    p_over, p_rise = step_figures(ts, y_pred)
    out.update(step_overshoot_pct=over, step_rise_ns=rise * 1e9,
               pred_overshoot_pct=p_over, pred_rise_ns=p_rise * 1e9,
               step_misfit_pct=float(np.max(np.abs(y - y_pred)) * 100))
    out.update(model_fc_mhz=loopmodel.unity_gain_frequency(icp, kvco, N_DIV, r, c1, c2) / 1e6,
               model_pm_deg=loopmodel.phase_margin(icp, kvco, N_DIV, r, c1, c2),
               model_f3db_mhz=loopmodel.bandwidth_3db(icp, kvco, N_DIV, r, c1, c2) / 1e6)
    # The loop gain that fits the simulated step best.
    cost = lambda g: float(np.sum((y - _windowed(icp * math.exp(g), kvco, r, c1, c2, edges, t_s)) ** 2))
    g = optimize.minimize_scalar(cost, bounds=(-1.5, 1.5), method="bounded").x
    out.update(fit_gain=math.exp(g),
               fit_fc_mhz=loopmodel.unity_gain_frequency(icp * math.exp(g), kvco, N_DIV, r, c1, c2) / 1e6,
               fit_pm_deg=loopmodel.phase_margin(icp * math.exp(g), kvco, N_DIV, r, c1, c2))
    return out, (times, offsets, ts, y, y_pred)



# ---------------------------------------------------------------------------------------
# The macro's model (models/athalf_model.spice) with parameters from the block benches.

MODEL = ROOT / "models" / "athalf_model.spice"
M_TCK = 20e-12          # the model PFD's flip-flop delays (clock, reset), s
M_TPULSE = 20e-12       # edges of the model PFD's up and dn, s
M_TOUT = 50e-12         # edges of the model's fb, fb50 and clk50, s
M_HFINE = 1e-12         # the model's ref pacer: step at most this while ref crosses mid-supply
M_ADC = 1e-12           # the adc_bridge's delay in the model (its rise_delay), s
M_TEDGE = 0.1e-12       # athalf_osc's time point after each crossing of its divider, s
M_TBYP = 1e-9           # corrector bypass: errp - errn pulled to 0 in this long (s)
M_REF_EDGE = 5e-12      # the model runs' reference edges: short, so that the pacer's fine
                        # steps last 2.5 ps an edge (the model's PFD reads only the crossing)
M_BEN_SHARE = 0.2       # share of the bias start-up time that ben ramps over
M_WIRE_VCTRL = 12e-15   # F: netlists/athalf.spice's Ccw_vctrl, on the model's vctrl
# The model benches' decks put no capacitance on clk50, fb50 and fb200: the model's outputs
# are ideal sources through 50 ohm, which a 5 fF load (a logic input) would only delay by
# 0.25 ps, and that time constant under each 50 ps output edge cost the simulator some ten
# time points an edge (a 3 us run of the logic bench's override case: 70.7 against 46.6
# thousand time points and 13.8 against 11.2 s, ngspice rusage on the same deck)
UNLOADED = "* clk50, fb50 and fb200 unloaded (athalf.behaviour.UNLOADED)"
NEEDED = ("vdd", "vctrl_points_v", "band_f_hz", "tank_amp_v", "tank_cm_v", "fb_delay_s",
          "fb50_delay_s", "pfd_reset_s", "icp_gain_a", "icp_trim_lsb", "park_v", "park_i_a",
          "park_g_s", "park_tau_s", "icp_up_max_v", "icp_dn_min_v", "icp_dn_max_v",
          "icp_up_max_fade_v", "icp_dn_min_fade_v", "icp_dn_max_fade_v", "c_var_f", "c_cp_out_f",
          "r_tune_ohm", "bias_start_s", "dcc_c_f",
          "dcc_gdet_a", "dcc_d0",
          "dcc_k_per_v", "dcc_draw", "tau_lag_s", "tau_lead_s", "vco_push_hz_per_v")


def band_coefficients(measured):
    """Per band code (a, b, c) of f = a + b x + c x^2, x = vctrl - the middle vctrl point:
    the quadratic through the measured points, except for band_lock (when measured has
    band_lock, v_lock_v and kvco_hz_per_v): its quadratic keeps its curvature and its value
    at v_lock_v and takes the measured kvco as its slope there, so that the model's loop gain
    at lock is the measured one."""
    v = np.asarray(measured["vctrl_points_v"], dtype=float)
    table = np.asarray(measured["band_f_hz"], dtype=float)
    if table.shape != (16, v.size):
        raise BehaviourError(f"band_f_hz is {table.shape}, not 16 x {v.size}")
    try:
        coef = [list(fits.quadratic(v, row)) for row in table]
    except fits.FitError as error:
        raise BehaviourError(f"band_f_hz: {error}") from None
    if all(k in measured for k in ("band_lock", "v_lock_v", "kvco_hz_per_v")):
        band = int(measured["band_lock"])
        if not 0 <= band < 16:
            raise BehaviourError(f"band_lock {band} is not a code of 0..15")
        a, b, c = coef[band]
        xl = measured["v_lock_v"] - v[v.size // 2]
        fl = a + b * xl + c * xl * xl
        b2 = measured["kvco_hz_per_v"] - 2 * c * xl
        coef[band] = [fl - b2 * xl - c * xl * xl, b2, c]
    return coef


def model_params(measured, **overrides):
    """The .param lines (names m_*) of models/athalf_model.spice from blockparams.measure's
    dict; OVERRIDES (m_NAME=value) replace or add single parameters (initial count and
    phase, a faster bias for a run that starts with the bias on)."""
    missing = [k for k in NEEDED if k not in measured]
    if missing:
        raise BehaviourError(f"the measured parameters lack {', '.join(missing)}")
    for k in NEEDED:
        if k in ("vctrl_points_v", "band_f_hz"):
            continue
        try:
            ok = math.isfinite(float(measured[k]))
        except (TypeError, ValueError):
            ok = False
        if not ok:
            raise BehaviourError(f"the measured {k} is {measured[k]!r}, not a number")
    v = measured["vctrl_points_v"]
    p = {}
    for code, (a, b, c) in enumerate(band_coefficients(measured)):
        p[f"m_fa{code}"], p[f"m_fb{code}"], p[f"m_fc{code}"] = a, b, c
    tbias = float(measured["bias_start_s"])
    p.update(m_vmid=v[len(v) // 2], m_vmin=v[0], m_vmax=v[-1], m_vth=measured["vdd"] / 2,
             m_amp=measured["tank_amp_v"], m_vcm=measured["tank_cm_v"], m_phase0=0.0, m_count=0,
             m_tdiv=max(measured["fb_delay_s"] - M_ADC - M_TEDGE / 2, 1e-12),
             m_t50=measured["fb50_delay_s"], m_tck=M_TCK,
             m_trst=max(measured["pfd_reset_s"] - M_TCK - 1e-12, 1e-12),
             m_tpulse=M_TPULSE, m_tout=M_TOUT, m_hfine=M_HFINE,
             m_icp=measured["icp_gain_a"], m_lsb=measured["icp_trim_lsb"],
             m_vupmax=measured["icp_up_max_v"], m_vdnmin=measured["icp_dn_min_v"],
             m_vdnmax=measured["icp_dn_max_v"], m_wupmax=measured["icp_up_max_fade_v"],
             m_wdnmin=measured["icp_dn_min_fade_v"], m_wdnmax=measured["icp_dn_max_fade_v"],
             m_ipark=measured["park_i_a"], m_gpark=measured["park_g_s"], m_vpark=measured["park_v"],
             m_tpark=measured["park_tau_s"],
             m_cx=measured["c_cp_out_f"] + M_WIRE_VCTRL, m_cvar=measured["c_var_f"],
             m_rt=max(float(measured["r_tune_ohm"]), 1e-3), m_tbias=tbias * (1 - M_BEN_SHARE),
             m_tben=tbias * M_BEN_SHARE, m_cdcc=measured["dcc_c_f"], m_gdet=measured["dcc_gdet_a"],
             m_d0=measured["dcc_d0"], m_kdcc=measured["dcc_k_per_v"], m_draw=measured["dcc_draw"],
             m_tbyp=M_TBYP,
             m_tau_lag=measured["tau_lag_s"], m_tau_lead=measured["tau_lead_s"],
             m_kpush=measured["vco_push_hz_per_v"], m_vsup0=measured["vdd"])
    unknown = [k for k in overrides if k not in p]
    if unknown:
        raise BehaviourError(f"no model parameter {', '.join(unknown)}")
    p.update(overrides)
    # the divider's count is the oscillator's phase (athalf_osc's fbq): a divide-by-12 whose
    # initial count is m_count rises first on the oscillator's rising crossing number
    # (12 - m_count) mod 12, at the phase (12 - m_count) mod 12 + 1 (crossing 0 at phase 1)
    count = int(round(float(p.pop("m_count"))))
    if not 0 <= count < N_DIV:
        raise BehaviourError(f"the divider's initial count {count} is not one of 0..{N_DIV - 1}")
    p["m_pfb"] = (N_DIV - count) % N_DIV + 1
    lines = ["* athalf_model parameters (athalf.behaviour.model_params, corner "
             f"{measured.get('corner', '?')})"]
    items = list(p.items())
    for k in range(0, len(items), 6):
        lines.append(".param " + " ".join(f"{n}={float(x):.9g}" for n, x in items[k:k + 6]))
    return "\n".join(lines) + "\n"


def model_frequency(measured, band, vctrl):
    """The model oscillator's frequency (Hz) of BAND at VCTRL: its quadratic inside the
    table's span, the span's end value outside it (athalf_osc clamps vctrl so)."""
    a, b, c = band_coefficients(measured)[band]
    v = measured["vctrl_points_v"]
    x = min(max(vctrl, v[0]), v[-1]) - v[len(v) // 2]
    return a + b * x + c * x * x


def model_kvco(measured, band, vctrl):
    """The model oscillator's slope (Hz/V) of BAND at VCTRL: zero outside the table's span."""
    a, b, c = band_coefficients(measured)[band]
    v = measured["vctrl_points_v"]
    if not v[0] <= vctrl <= v[-1]:
        return 0.0
    return b + 2 * c * (vctrl - v[len(v) // 2])


def first_edge(f0, fb_delay, t_ref_mid, lag):
    """(count, phase0) of the model's divide-by-12 and oscillator that put fb's first rising
    edge LAG after the reference's first edge (its middle at t_ref_mid), for an oscillator at
    f0 and a crossing-to-fb delay fb_delay: the divider's first rising edge comes fb_delay
    after the oscillator's rising crossing number m (from 0), at (m + 1 - phase0)/f0, when
    its initial count is (12 - m) mod 12."""
    x = (t_ref_mid + lag - fb_delay) * f0
    m = math.ceil(x) - 1
    if not 0 <= m < N_DIV:
        raise BehaviourError(f"a first fb edge {lag * 1e12:.4g} ps after the reference's is out of reach")
    return (N_DIV - m) % N_DIV, m + 1 - x


SUPPLY_LINE = "vsupply vdd 0 {vdd}"     # the model decks' supply (run_model, athalf.logicbench.deck)


def supply_droop_line(vdd, low, t0, ramp=10e-9):
    """The model deck's supply source as a droop: VDD (V) until T0 (s), falling linearly to
    LOW over RAMP, then held at LOW. Raises BehaviourError unless LOW < VDD, RAMP > 0 and
    T0 >= 0, all finite."""
    values = (vdd, low, t0, ramp)
    if not all(math.isfinite(float(x)) for x in values) or not 0 < low < vdd or ramp <= 0 or t0 < 0:
        raise BehaviourError(f"a droop from {vdd} V to {low} V at {t0} s over {ramp} s is no droop")
    return f"vsupply vdd 0 pwl(0 {vdd:.6g} {t0:.12g} {vdd:.6g} {t0 + ramp:.12g} {low:.6g})"


def with_supply_droop(text, vdd, low, t0, ramp=10e-9):
    """A model deck TEXT (run_model's, or athalf.logicbench.deck's: its supply the one line
    SUPPLY_LINE) with that supply made a droop (supply_droop_line): the model case of a supply
    droop. Everything on the model's vdd moves with it: the oscillator's frequency by its
    pushing (m_kpush, models/vco.va athalf_osc), the pump's rail (athalf_pump), the outputs'
    levels and the inputs' fractions of the supply (athalf_outs, athalf_ports); the model's
    delays, pump current and thresholds do not (they are the nominal supply's). The deck's
    other sources (the reference, the logic's levels) keep their own levels. Raises
    BehaviourError when TEXT has not exactly one line SUPPLY_LINE."""
    lines = text.split("\n")
    if lines.count(SUPPLY_LINE) != 1:
        raise BehaviourError(f"the model deck has not exactly one line `{SUPPLY_LINE}`")
    lines[lines.index(SUPPLY_LINE)] = supply_droop_line(vdd, low, t0, ramp)
    return "\n".join(lines)


def run_model(folder, measured, band=None, vctrl0=None, t_release=2e-9, lag=200e-12,
              cycles=300, step_hz=0.0, step_cycle=None, trim=4, dcc_on=None, tmax=None,
              name="model", mid0=None, droop=None):
    """Run athalf_model at the corner of MEASURED (blockparams.measure's dict) with the
    logic's ports driven by sources, and return the feedback edges and vctrl.

    Start: the bias already on; band code BAND (default measured["band_lock"]); vctrl and
    the filter's mid node preset to VCTRL0 (default measured["v_lock_v"]; the mid node to
    MID0 where given: C1 apart from C2); hold high (park)
    until T_RELEASE (s; 0: low from the start), then low; pump trim code TRIM; the
    reference's first rising edge at 0.5 ns or later and fb's first rising edge LAG (s,
    positive: fb late) after it (the oscillator's phase and the divider's count are set for
    it from the model's frequency at VCTRL0); CYCLES reference cycles of 200 MHz, the
    period changing to 1/(200 MHz + STEP_HZ) from reference cycle STEP_CYCLE on (default:
    no step); dcc_en rising at DCC_ON (s; default None: low all through; 0: high from the
    start). The reference is a
    pwl of M_REF_EDGE (5 ps) edges through 50 ohm; the logic's levels through 1 kohm. Time
    step at most TMAX (default 0.6 over the table's lowest frequency: the model resolves no
    2.4 GHz wave, athalf_osc counts the divider in its phase and puts a time point just
    after each of fb's crossings).

    The deck: the corner's header and cells ($SIGNOFF_HEADER, $SIGNOFF_NETLIST: the real
    lf), models/athalf_model.spice, model_params(measured) and the bench, in FOLDER/NAME.sp;
    build/models/vco.osdi (make models). DROOP (low, t0, ramp), when given, makes the supply
    fall to LOW from T0 over RAMP (with_supply_droop).

    Returns a dict:
      t_ref   the reference's rising edges as the model's PFD reads them (its digital
              events, s: the mid-supply crossing, within the pacer's 1 ps)
      t_fb    fb's rising edges as the model's PFD sees them (the divider's digital
              events, s)
      t, vctrl, duty   the simulator's time points (s), vctrl there (V) and the corrector's
              output duty (0..1)
      ref     the reference (V) at those points
      t_release, t_step (the first reference edge of the new period, or None), f0_hz (the
      model's frequency at the start), sim_s (simulated time), wall_s (ngspice's wall
      seconds), cost (rusage: the run's time points, Newton iterations and CPU seconds),
      deck (the deck's path).
    Raises BehaviourError (or ngspice.NgspiceError, waves.WaveError) on a failed run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(measured["vdd"])
    band = int(measured["band_lock"] if band is None else band)
    vctrl0 = float(measured["v_lock_v"] if vctrl0 is None else vctrl0)
    if not 0 <= band < 16 or not 0 <= trim < 8 or cycles < 2:
        raise BehaviourError(f"band {band}, trim {trim} or {cycles} cycles is out of range")
    f0 = model_frequency(measured, band, vctrl0)
    period0 = 1 / F_REF
    period1 = 1 / (F_REF + step_hz)
    tdel = max(0.5e-9, 0.5e-9 - lag)
    # half a period before the edge STEP_CYCLE, so that no rounding puts that edge on the
    # wrong side: reference() gives the edges from the first one at or after t_step_nominal
    # the new period
    t_step_nominal = tdel + ((step_cycle if step_cycle is not None else cycles + 10) - 0.5) * period0
    tstop = tdel + (cycles + 0.5) * period0 if step_cycle is None else \
        t_step_nominal + 0.5 * period0 + (cycles - step_cycle + 0.5) * period1
    count, phase0 = first_edge(f0, measured["fb_delay_s"], tdel + M_REF_EDGE / 2, lag)
    params = model_params(measured, m_count=count, m_phase0=phase0, m_tbias=1e-12, m_tben=1e-12)
    ref_line, starts = reference(tdel, period0, period1, t_step_nominal, tstop, vdd, M_REF_EDGE)
    t_step = float(starts[starts >= t_step_nominal - 1e-15][0]) if step_cycle is not None else None
    tmax = tmax or 0.6 / float(np.min(measured["band_f_hz"]))
    bits = [vdd * ((band >> k) & 1) for k in range(4)]
    tbits = [vdd * ((trim >> k) & 1) for k in range(3)]
    hold = (f"vhold holds 0 pwl(0 {vdd} {t_release:.6g} {vdd} {t_release + 100e-12:.6g} 0)"
            if t_release > 0 else "vhold holds 0 0")
    if dcc_on is None:
        dcc = "vdcc dccs 0 0"
    elif dcc_on <= 0:
        dcc = f"vdcc dccs 0 {vdd}"
    else:
        dcc = f"vdcc dccs 0 pwl(0 0 {dcc_on:.6g} 0 {dcc_on + 100e-12:.6g} {vdd})"
    lines = [f"* athalf_model run (athalf.behaviour.run_model), corner {measured.get('corner', '?')}",
             ngspice.header_text(corners.CORNERS.get(measured.get("corner"))), ngspice.netlist_text(),
             MODEL.read_text(), params,
             f".param vdd={vdd}", SUPPLY_LINE, "vground vss 0 0",
             ref_line, "rref refsrc ref 50",
             f"vbias biass 0 {vdd}", "rbias biass bias_en 1k", hold, "rhold holds hold 1k",
             dcc, "rdcc dccs dcc_en 1k"]
    lines += [f"vb{k} b{k}s 0 {bits[k]}\nrb{k} b{k}s b{k} 1k" for k in range(4)]
    lines += [f"vt{k} t{k}s 0 {tbits[k]}\nrt{k} t{k}s t{k} 1k" for k in range(3)]
    lines += ["xm vdd vss ref clk_out clk50 fb50 fb200 bias_en hold dcc_en b0 b1 b2 b3 t0 t1 t2 pok athalf_model",
              UNLOADED,
              f".ic v(xm.vctrl)={vctrl0:.9g} v(xm.xlf.mid)={vctrl0 if mid0 is None else mid0:.9g}",
              ".option method=trap", f".tran {tmax:.4g} {tstop:.9g} 0 {tmax:.4g}",
              ".control", f"pre_osdi {osdi()}", "run", RUSAGE, "set wr_singlescale", "set numdgt=15",
              "wrdata model.dat v(ref) v(xm.vctrl) v(xm.nduty)",
              "eprint xm.dref > ref_events.txt", "eprint xm.dfb > fb_events.txt", ".endc", ".end", ""]
    for old in ("model.dat", "ref_events.txt", "fb_events.txt"):
        (folder / old).unlink(missing_ok=True)
    started = time.monotonic()
    text = "\n".join(lines)
    if droop is not None:
        text = with_supply_droop(text, vdd, *droop)
    _, log = ngspice.run(text, folder, name)
    wall = time.monotonic() - started
    t, (ref, vctrl, duty) = read_data(folder / "model.dat", 3)
    t_ref = event_edges(folder / "ref_events.txt")
    t_fb = event_edges(folder / "fb_events.txt")
    return {"t_ref": t_ref, "t_fb": t_fb, "t": t, "vctrl": vctrl, "duty": duty, "ref": ref,
            "t_release": t_release, "t_step": t_step, "f0_hz": f0, "sim_s": tstop,
            "wall_s": wall, "cost": rusage(log), "deck": folder / f"{name}.sp"}


RUSAGE = "rusage time tranpoints traniter"     # a model run's cost, printed after its run
_RUSAGE = {"cpu_s": r"Total analysis time \(seconds\)", "time_points": r"Transient timepoints",
           "newton_iterations": r"Transient iterations"}


def rusage(log):
    """The cost of a transient from the lines that ngspice's `rusage time tranpoints
    traniter` (RUSAGE) prints: time_points, newton_iterations (the transient's Newton
    iterations) and cpu_s (ngspice's total analysis time, which it counts in CPU seconds of
    its own process), the last of each in LOG. Raises when one is missing or no number."""
    out = {}
    for name, label in _RUSAGE.items():
        found = re.findall(r"^\s*" + label + r"\s*=\s*(\S+)\s*$", log, re.M)
        if not found:
            raise BehaviourError(f"the run's log has no '{label.replace(chr(92), '')} =' line (rusage)")
        try:
            value = float(found[-1])
        except ValueError:
            value = float("nan")
        if not (math.isfinite(value) and value >= 0):
            raise BehaviourError(f"the run's rusage gives {found[-1]!r} for {name}")
        out[name] = value
    return out


def event_edges(path, value="1"):
    """The times (s) at which a digital node that ngspice's eprint wrote to PATH goes to
    VALUE ("1": its rising edges); a line is `time state` with state 0s, 1s, Us... Raises
    when the file holds no such line, a time that is no number, or times that fall."""
    path = Path(path)
    if not path.is_file():
        raise BehaviourError(f"no event file {path}")
    times = []
    for line in path.read_text().split("\n"):
        words = line.split()
        if len(words) != 2 or not re.fullmatch(r"[01UZ][srzu]?", words[1]):
            continue
        try:
            time_ = float(words[0])
        except ValueError:
            raise waves.WaveError(f"{path}: {words[0]!r} is no time") from None
        if words[1][0] == value:
            times.append(time_)
    times = np.array(times)
    if times.size == 0:
        raise waves.WaveError(f"{path}: the node never goes to {value}")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) < 0):
        raise waves.WaveError(f"{path}: the event times are not finite and rising")
    # the operating point's entry at time 0 is a level, not an edge
    return times[times > 0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m athalf.behaviour", description=__doc__.split("\n")[0])
    parser.add_argument("--swap", default="", help="transistor blocks in place of behavioural ones: "
                        + ",".join(b for b in BLOCKS if b != "lf"))
    parser.add_argument("--corner", default=None, help="tt, ss_hot or ff_cold (default: $SIGNOFF_CORNER or tt)")
    parser.add_argument("--ideal-lf", action="store_true", help="the ideal R-C-C even if blocks/lf.spice exists")
    parser.add_argument("--phase-error-ps", type=float, default=500.0, help="feedback lag at the start")
    parser.add_argument("--lock-cycles", type=int, default=300)
    parser.add_argument("--step-cycles", type=int, default=200)
    parser.add_argument("--step-mhz", type=float, default=1.0, help="reference frequency step")
    parser.add_argument("--vco-amp", type=float, default=None,
                        help="behavioural oscillator's amplitude a side (default: blocks/vco.spice header, else 0.5 V)")
    parser.add_argument("--vco-cm", type=float, default=None,
                        help="behavioural oscillator's common mode (default: blocks/vco.spice header, else 0.9 V)")
    parser.add_argument("--reuse", action="store_true",
                        help="analyse the folder's behaviour.dat of an earlier run with the same options")
    parser.add_argument("--band", type=int, default=8,
                        help="band code for the transistor oscillator (the vco bench's band_240)")
    parser.add_argument("--folder", default=None, help="run folder (default build/dev/behaviour/CORNER)")
    args = parser.parse_args(argv)
    swaps = [s for s in args.swap.split(",") if s]
    unknown = [s for s in swaps if s not in BLOCKS]
    if unknown:
        print(f"Error: unknown block {', '.join(unknown)}; blocks are {', '.join(BLOCKS)}")
        return 2
    corner = corners.CORNERS[args.corner] if args.corner else corners.current()
    folder = Path(args.folder) if args.folder else ROOT / "build" / "dev" / "behaviour" / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    try:
        started = time.monotonic()
        icp, kvco, filt, real_lf, source = loop_parameters(corner, args.ideal_lf)
        if "lf" in swaps and not real_lf:
            raise BehaviourError("--swap lf needs blocks/lf.spice")
        if real_lf:
            r, c1, c2, worst = fits.fit_filter(folder, corner)
            print(f"lf_fit_r_kohm = {r / 1e3:.5g}\nlf_fit_c1_pf = {c1 * 1e12:.5g}\nlf_fit_c2_pf = {c2 * 1e12:.5g}")
            print(f"lf_fit_worst = {worst:.3g}")
            # C2 of the loop: the block's own, the oscillator's and the pump's loads on vctrl
            # (the behavioural blocks carry them as capacitors, the transistor ones in their
            # devices) and the bench's 12 fF of wire on vctrl
            loop = (icp, kvco, r, c1, c2 + sum(vctrl_loads()) + 12e-15)
        else:
            loop = (icp, kvco, *filt)
        print(f"# icp {icp * 1e6:.4g} uA ({source['icp']}), kvco {kvco / 1e6:.4g} MHz/V ({source['kvco']}), "
              f"filter: {source['lf']}; transistor blocks: {', '.join(swaps) or 'none'}; corner {corner.name}")
        vco_file = ROOT / "blocks/vco.spice"
        amp = args.vco_amp or header_table(vco_file, corner.name, "amplitude") or 0.5
        cm = args.vco_cm or header_table(vco_file, corner.name, "cm (v)") or 0.9
        vdd = corner.vdd
        period0 = 1 / F_REF
        period1 = 1 / (F_REF + args.step_mhz * 1e6)
        trel = 2e-9
        t_step = trel + args.lock_cycles * period0
        tstop = t_step + args.step_cycles * period1
        # The behavioural divider's first rising edge comes FB_DELAY after the oscillator's
        # rising zero crossing number m (counted from 0), at (m + 1 - phase0)/f0, when its
        # initial count is (12 - m) mod 12. The reference's first edge comes first (its
        # middle at tdel + TEDGE/2), so that the PFD reads the lag as it is asked for.
        tdel = max(0.5e-9, 0.5e-9 - args.phase_error_ps * 1e-12)
        x = (tdel + TEDGE / 2 + args.phase_error_ps * 1e-12 - FB_DELAY) * F_OUT
        m = math.ceil(x) - 1
        if not 0 <= m < N_DIV:
            raise BehaviourError(f"a phase error of {args.phase_error_ps} ps is out of reach")
        phase0 = m + 1 - x
        count = (N_DIV - m) % N_DIV
        ref_line, starts = reference(tdel, period0, period1, t_step, tstop, vdd)
        t_step = float(starts[starts >= t_step][0])
        vth = 0.5
        inst, files = blocks(swaps, icp, kvco, filt, real_lf, vth, count, phase0, amp, cm,
                             vctrl_loads() if real_lf else (0.0, 0.0))
        transistors = bool(swaps) or real_lf
        models = []
        if transistors:
            models.append(ngspice.header_text(corner))
        models += [p.read_text() for p in files]
        params = (f".param vdd={vdd}\n.param trel={trel:.6g} tstop={tstop:.9g} tmax={STEP:.4g}")
        extra = ""
        if "vco" in swaps:
            # the band code through the logic's 1 kohm, and a kick that starts the tank at once
            bits = [vdd * ((args.band >> k) & 1) for k in range(4)]
            extra = "\n" + "\n".join(f"vb{k} b{k}s vss {bits[k]}\nrb{k} b{k}s b{k} 1k" for k in range(4))
            extra += f"\n.ic v(outp)={cm + 0.1} v(outn)={cm - 0.1}"
        deck = fill((ROOT / "benches/behaviour.sp").read_text(),
                    {"MODELS": "\n".join(models), "PARAMS": params, "REF": ref_line,
                     "BLOCKS": inst + extra}, {"OSDI": str(osdi())})
        saved = folder / "behaviour_loop.json"
        if args.reuse:
            # the loop's figures as that run had them (a block file may have changed since)
            loop = tuple(json.loads(saved.read_text())["loop"])
        else:
            ngspice.run(deck, folder, "behaviour")
            saved.write_text(json.dumps({"loop": list(loop), "swaps": swaps, "corner": corner.name}))
        t, (ref, fb, vctrl) = read_data(folder / "behaviour.dat", 3)
        found, _ = analyse(t, ref, fb, vctrl, vdd, trel, t_step, loop)
        found["run_time_s"] = time.monotonic() - started
        found["time_points"] = t.size
    except (BehaviourError, fits.FitError, ngspice.NgspiceError, waves.WaveError,
            loopmodel.LoopError) as error:
        print(f"Error: behaviour: {type(error).__name__}: {error}")
        return 1
    for name, value in found.items():
        if np.isfinite(value):
            print(f"{name} = {value:.6g}")
        else:
            print(f"# {name} not made: the offset never stayed within its band")
    return 0


if __name__ == "__main__":
    sys.exit(main())
