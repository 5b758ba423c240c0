"""Sizing tables swept in ngspice: `python3 -m athalf.tables [--folder DIR] [--only NAME]`.

Writes doc/tables/*.md, the tables that block headers quote:

- gmid_nfet_01v8.md, gmid_pfet_01v8.md, gmid_nfet_01v8_lvt.md: at the typical
  corner, |VDS| = 0.9 V, VGS swept, one ngspice run a device with one instance
  for each channel length; the device's own operating-point parameters (gm, id,
  gds, cgg, vdsat) give ID/W, VGS, Vdsat, fT = gm / (2 pi Cgg) and gm/gds at
  fixed gm/ID.
- delay_inverter.md: a CMOS inverter (L 0.15, pfet twice the nfet) driven by
  an identical inverter, 50% to 50% delay against load, typical corner.
- delay_tspc.md: a true single-phase clock divide-by-2 (its inverting output
  fed back to its data input) driven by two inverters from a sine: clock to
  output delay at 1.2 GHz, and the highest input frequency at which it still
  divides correctly, from a clock that holds 1.2 GHz and then rises by 2% a
  cycle, at tt, ss_hot and ff_cold.

Run folders default to build/dev/tables (waveforms never go in doc/).
"""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

from . import corners, waves
from .ngspice import NgspiceError, read_wrdata, run

ROOT = corners.ROOT
OUT = ROOT / "doc" / "tables"
COMMAND = "python3 -m athalf.tables"

# ---------------------------------------------------------------- gm/ID tables

GMID_DEVICES = {
    "nfet_01v8": +1,
    "pfet_01v8": -1,
    "nfet_01v8_lvt": +1,
}
GMID_LENGTHS = [0.15, 0.25, 0.5, 1.0, 2.0, 4.0]   # um; 1 to 4 um for mirrors
GMID_WIDTH = 2.0                                   # um, one finger
GMID_ROWS = [5, 8, 10, 12, 15, 18, 20, 22, 25]     # gm/ID in 1/V
GMID_NOTES = {
    "pfet_01v8": "The model's gm/ID of pfet_01v8 has a plateau near 17 /V (|VGS| about 0.8 to "
                 "0.9 V at L 0.5 and longer, a hump in its weak-inversion current): the rows "
                 "above it fall in deep weak inversion, at nA currents, and are no design points.",
}
VDS = 0.9
VGS_STEP = 0.002


def junction(w, nf=1):
    """Drain/source area and perimeter (um^2, um) of one side: W x 0.29 um of diffusion,
    perimeter 2 (W/nf + 0.29) a finger."""
    return w * 0.29, 2 * (w / nf + 0.29) * nf


def fet(name, d, g, s, b, kind, w, l, nf=1):
    a, p = junction(w, nf)
    return (f"X{name} {d} {g} {s} {b} sky130_fd_pr__{kind} w={w:g} l={l:g} nf={nf} "
            f"ad={a:.4g} as={a:.4g} pd={p:.4g} ps={p:.4g}")


def gmid_deck(device, sign):
    lines = [f"gm/ID sweep of sky130_fd_pr__{device}", corners.header("tt"),
             f"Vd d 0 {sign * VDS:g}", "Vg g 0 0"]
    vectors = []
    for k, l in enumerate(GMID_LENGTHS):
        lines.append(fet(f"d{k}", "d", "g", "0", "0", device, GMID_WIDTH, l))
        m = f"@m.xd{k}.msky130_fd_pr__{device}"
        vectors += [f"{m}[{p}]" for p in ("gm", "id", "gds", "cgg", "vdsat")]
    lines += [".option method=trap", ".save " + " ".join(vectors), ".control",
              f"dc Vg 0 {sign * 1.8:g} {sign * VGS_STEP:g}",
              "wrdata gmid.dat " + " ".join(vectors), ".endc", ".end", ""]
    return "\n".join(lines), len(vectors)


def _samples(*arrays, least=2):
    """ARRAYS as float arrays of one length (LEAST points or more), all finite; else WaveError."""
    out = [np.asarray(x, dtype=float) for x in arrays]
    if any(x.ndim != 1 for x in out) or len({x.size for x in out}) != 1 or out[0].size < least:
        raise waves.WaveError(f"the arrays must be one-dimensional, of one length, {least} points or more")
    if not all(np.all(np.isfinite(x)) for x in out):
        raise waves.WaveError("the data hold a NaN or an infinity")
    return out


def gmid_points(vgs, gm, idd, gds, cgg, vdsat, rows):
    """Interpolate the strong-inversion side of one sweep at each gm/ID of ROWS.

    Raises WaveError on arrays of unequal length, a NaN, |VGS| not rising along the sweep,
    or a sweep that reaches none of ROWS on its strong-inversion side.
    """
    vgs, gm, idd, gds, cgg, vdsat = _samples(vgs, gm, idd, gds, cgg, vdsat, least=3)
    if np.any(np.diff(np.abs(vgs)) <= 0):
        raise waves.WaveError("|VGS| must rise strictly along the sweep")
    idd = np.abs(idd)
    gm = np.abs(gm)
    ok = idd > 1e-15
    vgs, gm, idd, gds, cgg, vdsat = (x[ok] for x in (vgs, gm, idd, gds, cgg, vdsat))
    if vgs.size < 2:
        raise waves.WaveError("the sweep carries no drain current")
    gmid = gm / idd
    peak = float(np.max(gmid))
    out = {}
    for row in rows:
        # the crossing of ROW at the highest |VGS|: the strong-inversion solution, even where
        # the model's gm/ID has a small hump (pfet_01v8 near gm/ID 17)
        above = np.nonzero((gmid[:-1] >= row) & (gmid[1:] < row))[0]
        if above.size == 0:
            out[row] = None
            continue
        j = int(above[-1])
        f = (gmid[j] - row) / (gmid[j] - gmid[j + 1])

        def at(x):
            return float(x[j] + f * (x[j + 1] - x[j]))
        out[row] = {
            "jd": at(idd) / GMID_WIDTH * 1e6,               # uA/um
            "vgs": abs(at(vgs)),
            "vdsat": abs(at(vdsat)),
            "ft": at(gm / (2 * math.pi * np.abs(cgg))) / 1e9,  # GHz
            "gain": at(gm / np.abs(gds)),
        }
    if all(v is None for v in out.values()):
        raise waves.WaveError(f"the sweep (peak gm/ID {peak:.3g}) reaches none of the rows {rows}")
    return out, peak


GMID_QUANTITIES = [
    ("jd", "Current density ID/W (uA/um)", "{:.3g}"),
    ("vgs", "|VGS| (V)", "{:.3f}"),
    ("vdsat", "|Vdsat| (V), the model's operating-point vdsat", "{:.3f}"),
    ("ft", "fT = gm / (2 pi Cgg) (GHz)", "{:.3g}"),
    ("gain", "Intrinsic gain gm/gds (V/V)", "{:.3g}"),
]


def gmid_table(device, folder):
    sign = GMID_DEVICES[device]
    deck, n = gmid_deck(device, sign)
    work = Path(folder) / f"gmid_{device}"
    run(deck, work, "gmid")
    vgs, cols = read_wrdata(work / "gmid.dat", n)
    results, peaks = {}, {}
    for k, l in enumerate(GMID_LENGTHS):
        gm, idd, gds, cgg, vdsat = cols[5 * k:5 * k + 5]
        results[l], peaks[l] = gmid_points(vgs, gm, idd, gds, cgg, vdsat, GMID_ROWS)
    lines = [f"Generated by athalf/tables.py (`{COMMAND}`); do not edit by hand.", "",
             f"# gm/ID table of sky130_fd_pr__{device}", "",
             f"Typical corner (tt, 27 °C), |VDS| = {VDS} V, source and body at the same rail, "
             f"W = {GMID_WIDTH:g} um in one finger, |VGS| swept 0 to 1.8 V in {VGS_STEP * 1e3:g} mV "
             "steps; rows on the strong-inversion side of the gm/ID peak, interpolated linearly. "
             "Values are the model's operating-point gm, id, gds, cgg (gate capacitance with "
             "overlaps) and vdsat. A dash: that gm/ID is not reached at that length.", "",
             *([GMID_NOTES[device], ""] if device in GMID_NOTES else []),
             "Quote as: doc/tables/gmid_" + device + ".md, <quantity>, gm/ID <row>, L <length>.", ""]
    head = "| gm/ID (1/V) | " + " | ".join(f"L {l:g}" for l in GMID_LENGTHS) + " |"
    rule = "|---|" + "---|" * len(GMID_LENGTHS)
    for key, title, fmt in GMID_QUANTITIES:
        lines += [f"## {title}", "", head, rule]
        for row in GMID_ROWS:
            cells = [fmt.format(results[l][row][key]) if results[l][row] else "—"
                     for l in GMID_LENGTHS]
            lines.append(f"| {row} | " + " | ".join(cells) + " |")
        lines.append("")
    lines += ["## Peak gm/ID (weak inversion) at each length", "", head.replace("gm/ID (1/V)", ""),
              rule, "| peak | " + " | ".join(f"{peaks[l]:.1f}" for l in GMID_LENGTHS) + " |", ""]
    path = OUT / f"gmid_{device}.md"
    path.write_text("\n".join(lines))
    return path, results


# ---------------------------------------------------------------- inverter delay

INV_SIZES = [(0.42, 0.84), (1.0, 2.0)]         # (nfet W, pfet W) in um, L 0.15
INV_LOADS = [2, 5, 10, 20, 50, 100, 200]       # fF
INV_PERIOD = 24e-9


def inverter(name, a, y, wn, wp, vdd="vdd"):
    return [fet(f"{name}n", y, a, "0", "0", "nfet_01v8", wn, 0.15),
            fet(f"{name}p", y, a, vdd, vdd, "pfet_01v8", wp, 0.15)]


def inverter_deck():
    c = corners.CORNERS["tt"]
    lines = ["Inverter delay against load", corners.header("tt"), f"Vdd vdd 0 {c.vdd}",
             # a real edge: the source drives the driver inverter through 1 kOhm with a 50 ps edge
             f"Vin src 0 pulse(0 {c.vdd} 1n 50p 50p {INV_PERIOD / 2 - 50e-12:.4g} {INV_PERIOD:.4g})"]
    nodes = []
    for i, (wn, wp) in enumerate(INV_SIZES):
        for j, cl in enumerate(INV_LOADS):
            tag = f"{i}_{j}"
            lines.append(f"Rs{tag} src s{tag} 1k")
            lines += inverter(f"drv{tag}", f"s{tag}", f"a{tag}", wn, wp)
            lines += inverter(f"dut{tag}", f"a{tag}", f"y{tag}", wn, wp)
            lines.append(f"Cl{tag} y{tag} 0 {cl}f")
            nodes += [f"v(a{tag})", f"v(y{tag})"]
    lines += [".option method=trap", ".save " + " ".join(nodes), ".control",
              f"tran 2p {INV_PERIOD + 1e-9:.4g} 0 2p",
              "wrdata inv.dat " + " ".join(nodes), ".endc", ".end", ""]
    return "\n".join(lines), len(nodes)


def delay_pair(t, a, y, level):
    """(input-rise to output-fall, input-fall to output-rise) delays of an inverting stage.

    Each delay is from the input's first edge of its kind to the output's next opposite
    edge, which must come before the input switches back (else the stage does not invert).
    """
    out = []
    for edge_in, edge_out in (("rise", "fall"), ("fall", "rise")):
        ti = waves.crossings(t, a, level, edge_in)
        to = waves.crossings(t, y, level, edge_out)
        if ti.size < 1 or to.size < 1:
            raise NgspiceError("an inverter did not switch")
        after = to[to > ti[0]]
        if after.size < 1:
            raise NgspiceError("an inverter output did not follow its input")
        back = waves.crossings(t, a, level, "fall" if edge_in == "rise" else "rise")
        back = back[back > ti[0]]
        if back.size and after[0] > back[0]:
            raise waves.WaveError(f"the output's {edge_out} comes after the input's next edge: "
                                  "the stage does not invert")
        out.append(after[0] - ti[0])
    return out


def inverter_table(folder):
    deck, n = inverter_deck()
    work = Path(folder) / "delay_inverter"
    run(deck, work, "inv")
    t, cols = read_wrdata(work / "inv.dat", n)
    level = corners.CORNERS["tt"].vdd / 2
    res = {}
    for i, size in enumerate(INV_SIZES):
        for j, cl in enumerate(INV_LOADS):
            k = 2 * (i * len(INV_LOADS) + j)
            res[size, cl] = delay_pair(t, cols[k], cols[k + 1], level)
    lines = [f"Generated by athalf/tables.py (`{COMMAND}`); do not edit by hand.", "",
             "# CMOS inverter delay against load", "",
             "Typical corner (tt, 1.8 V, 27 °C). Inverter: nfet_01v8 and pfet_01v8, L 0.15 um, "
             "junction areas W x 0.29 um. It is driven by an identical inverter (itself fed through "
             "1 kOhm by a 50 ps edge), so its input edge is a real one; the load is an ideal "
             "capacitor to ground at its output. Delay 50% to 50%: tpHL (input rising, output "
             "falling), tpLH and their average, in ps.", "",
             "Quote as: doc/tables/delay_inverter.md, Wn <W>, <load> fF: <average> ps.", ""]
    for size in INV_SIZES:
        lines += [f"## Wn {size[0]:g} um, Wp {size[1]:g} um", "",
                  "| load (fF) | tpHL (ps) | tpLH (ps) | average (ps) |", "|---|---|---|---|"]
        for cl in INV_LOADS:
            hl, lh = res[size, cl]
            lines.append(f"| {cl} | {hl * 1e12:.1f} | {lh * 1e12:.1f} | {(hl + lh) * 0.5e12:.1f} |")
        lines.append("")
    path = OUT / "delay_inverter.md"
    path.write_text("\n".join(lines))
    return path, res


# ---------------------------------------------------------------- TSPC divide-by-2

TSPC_SIZES = [(0.42, 0.84), (0.84, 1.68), (1.5, 3.0)]   # (every nfet W, every pfet W), L 0.15
TSPC_LOADS = [2, 5, 10, 20]                             # fF
TSPC_CORNERS = ["tt", "ss_hot", "ff_cold"]
F_HOLD = 1.2e9          # the feedback divider's input
T_HOLD = 4e-9           # time at F_HOLD before the sweep
F_END = 10e9
STEP = 0.02             # the sweep raises the frequency by 2% a cycle (a hyperbolic chirp)
T_SWEEP = (1 / F_HOLD - 1 / F_END) / STEP
DT_MAX = 2e-12          # 1/50 of the period at F_END


def tspc(name, clk, q, wn, wp, vdd="vdd"):
    """True single-phase clock flip-flop, rising edge; d is tied to its own output q (= not D)."""
    d = q
    return [
        # stage 1: x = not d while clk is low
        fet(f"{name}p1", f"{name}m1", d, vdd, vdd, "pfet_01v8", wp, 0.15),
        fet(f"{name}p2", f"{name}x", clk, f"{name}m1", vdd, "pfet_01v8", wp, 0.15),
        fet(f"{name}n1", f"{name}x", d, "0", "0", "nfet_01v8", wn, 0.15),
        # stage 2: y precharged while clk is low, y = not x while clk is high
        fet(f"{name}p3", f"{name}y", clk, vdd, vdd, "pfet_01v8", wp, 0.15),
        fet(f"{name}n2", f"{name}y", f"{name}x", f"{name}m2", "0", "nfet_01v8", wn, 0.15),
        fet(f"{name}n3", f"{name}m2", clk, "0", "0", "nfet_01v8", wn, 0.15),
        # stage 3: q = not y while clk is high, held while clk is low
        fet(f"{name}p4", q, f"{name}y", vdd, vdd, "pfet_01v8", wp, 0.15),
        fet(f"{name}n4", q, clk, f"{name}m3", "0", "nfet_01v8", wn, 0.15),
        fet(f"{name}n5", f"{name}m3", f"{name}y", "0", "0", "nfet_01v8", wn, 0.15),
    ]


def tspc_phase():
    """Phase in cycles of the clock: F_HOLD until T_HOLD, then 2% higher each cycle up to F_END.

    df/dn = STEP f with dn/dt = f gives f(t) = F_HOLD / (1 - STEP F_HOLD t) and a phase of
    -ln(1 - STEP F_HOLD t) / STEP.
    """
    a = STEP * F_HOLD
    return (f"({F_HOLD:.6g}*min(time,{T_HOLD:g}) - {1 / STEP:.6g}*ln(max(1 - {a:.6g}*"
            f"max(time-{T_HOLD:g},0), 0.01)))")


def tspc_deck(corner):
    c = corners.CORNERS[corner]
    lines = [f"TSPC divide-by-2 at {corner}", corners.header(corner), f"Vdd vdd 0 {c.vdd}",
             f"Bsrc src 0 V = {c.vdd / 2:g} + {c.vdd / 2:g}*sin(2*pi*{tspc_phase()})"]
    nodes = []
    for i, (wn, wp) in enumerate(TSPC_SIZES):
        for j, cl in enumerate(TSPC_LOADS):
            tag = f"{i}_{j}"
            # the clock: sine through 100 Ohm, then two inverters (1/2 and 2/4 um) to the clock pin
            lines.append(f"Rs{tag} src s{tag} 100")
            lines += inverter(f"b1{tag}", f"s{tag}", f"cb{tag}", 1.0, 2.0)
            lines += inverter(f"b2{tag}", f"cb{tag}", f"clk{tag}", 2.0, 4.0)
            lines += tspc(f"f{tag}", f"clk{tag}", f"q{tag}", wn, wp)
            lines.append(f"Cl{tag} q{tag} 0 {cl}f")
            nodes += [f"v(clk{tag})", f"v(q{tag})"]
    stop = T_HOLD + T_SWEEP
    lines += [".option method=trap", ".ic " + " ".join(f"v(q{i}_{j})=0" for i in range(len(TSPC_SIZES))
                                                     for j in range(len(TSPC_LOADS))),
              ".save " + " ".join(nodes), ".control",
              f"tran {DT_MAX:g} {stop:g} 0 {DT_MAX:g} uic",
              "wrdata tspc.dat " + " ".join(nodes), ".endc", ".end", ""]
    return "\n".join(lines), len(nodes)


def toggles(t, v, vdd):
    """Times where v completes a swing past 30% / 70% of vdd (a crossing with hysteresis).

    The time is that of the first sample past the threshold; a signal that never swings
    gives an empty array. Raises WaveError on garbled samples or a vdd that is not positive.
    """
    t, v = _samples(t, v)
    if not vdd > 0:
        raise waves.WaveError(f"vdd must be positive, not {vdd}")
    lo, hi = 0.3 * vdd, 0.7 * vdd
    state = v[0] > 0.5 * vdd
    out = []
    for k in range(1, len(v)):
        if not state and v[k] > hi:
            state = True
            out.append(t[k])
        elif state and v[k] < lo:
            state = False
            out.append(t[k])
    return np.array(out)


def tspc_measure(t, clk, q, vdd):
    """(clock-to-output delay at F_HOLD, highest frequency that still divides) of one copy.

    fmax is 0 if it fails at F_HOLD already and infinity if it still divides at the end of
    the sweep (the record must then hold the whole sweep).
    """
    t, clk, q = _samples(t, clk, q)
    level = vdd / 2
    rises = waves.crossings(t, clk, level, "rise")
    swings = toggles(t, clk, vdd)
    if rises.size < 10 or swings.size < 10:
        raise NgspiceError("the TSPC clock does not run")
    # delay: each clock rise in the hold window (after 1 ns) to the next output crossing
    qx = waves.crossings(t, q, level, "both")
    hold = rises[(rises > 1e-9) & (rises < T_HOLD - 0.5e-9)]
    delays = []
    for r in hold:
        nxt = qx[qx > r]
        if nxt.size == 0 or nxt[0] - r > 0.5 / F_HOLD:
            raise NgspiceError("the TSPC output does not follow its clock at 1.2 GHz")
        delays.append(nxt[0] - r)
    if len(delays) < 3:
        raise NgspiceError("too few clock edges in the hold window")
    # division: exactly one full output swing between two clock rises, clock swinging fully
    qt = toggles(t, q, vdd)
    fmax = 0.0             # 0: it fails at F_HOLD already
    for a, b in zip(rises[1:-1], rises[2:]):
        if a < 1e-9:
            continue
        full = np.count_nonzero((swings > a) & (swings <= b)) == 2
        if np.count_nonzero((qt > a) & (qt <= b)) != 1 or not full:
            if a < T_HOLD:
                fmax = 0.0
            break
        fmax = 1 / (b - a)
    else:
        # no failing cycle was found: it divides to the end of the sweep only if the record
        # holds the whole sweep and the clock kept running to its end; a clock that stopped
        # (stuck high or low) stops at its last whole cycle
        if t[-1] < T_HOLD + (1 - 1e-3) * T_SWEEP:
            raise waves.WaveError(f"the record ends at {t[-1]:.4g} s, before the sweep does "
                                  f"({T_HOLD + T_SWEEP:.4g} s)")
        if t[-1] - rises[-1] > 2 * (rises[-1] - rises[-2]):
            fmax = 1 / (rises[-1] - rises[-2])
        else:
            fmax = math.inf    # still dividing at the end of the sweep
    return float(np.mean(delays)), fmax


def tspc_table(folder):
    res = {}
    for corner in TSPC_CORNERS:
        deck, n = tspc_deck(corner)
        work = Path(folder) / f"delay_tspc_{corner}"
        run(deck, work, "tspc")
        t, cols = read_wrdata(work / "tspc.dat", n)
        vdd = corners.CORNERS[corner].vdd
        for i, size in enumerate(TSPC_SIZES):
            for j, cl in enumerate(TSPC_LOADS):
                k = 2 * (i * len(TSPC_LOADS) + j)
                res[corner, size, cl] = tspc_measure(t, cols[k], cols[k + 1], vdd)
    lines = [f"Generated by athalf/tables.py (`{COMMAND}`); do not edit by hand.", "",
             "# TSPC divide-by-2: clock to output delay and highest input frequency", "",
             "A true single-phase clock flip-flop of nine devices (p-p-n data stage, precharged "
             "p-n-n stage, p-n-n output stage; every nfet_01v8 and every pfet_01v8 of one width, "
             "L 0.15 um, junction areas W x 0.29 um) whose output, the inverse of its data, is fed "
             "back to its data input, so that it divides by 2. Its clock comes from a sine through "
             "100 Ohm and two inverters (Wn/Wp 1/2 um, then 2/4 um, L 0.15). The clock holds "
             f"{F_HOLD / 1e9:g} GHz for {T_HOLD * 1e9:g} ns, then sweeps up to "
             f"{F_END / 1e9:g} GHz by {STEP:.0%} a cycle ({T_SWEEP * 1e9:.3g} ns). The load is an "
             "ideal capacitor at the output, besides the flip-flop's own data input. The clock "
             "driver is the same for every width, so the widest flip-flop loads it most.", "",
             "- delay: clock rising 50% to output 50% (rising and falling output edges alike), "
             f"averaged over the edges at {F_HOLD / 1e9:g} GHz, in ps;",
             "- fmax: the input frequency of the last clock cycle before the first cycle in which "
             "the output does not make exactly one full swing (30% to 70% of vdd) or the clock "
             f"itself stops swinging fully, in GHz; \"> {F_END / 1e9:g}\" if it never failed, "
             f"\"fails\" if it does not divide at {F_HOLD / 1e9:g} GHz.", "",
             "Quote as: doc/tables/delay_tspc.md, <corner>, Wn <W>, <load> fF: <delay> ps, "
             "fmax <f> GHz.", ""]
    for corner in TSPC_CORNERS:
        c = corners.CORNERS[corner]
        lines += [f"## {corner} ({c.process}, {c.vdd} V, {c.temp:g} °C)", "",
                  "| load (fF) | " + " | ".join(f"Wn {wn:g}/Wp {wp:g}: delay (ps) | fmax (GHz)"
                                                for wn, wp in TSPC_SIZES) + " |",
                  "|---|" + "---|---|" * len(TSPC_SIZES)]
        for cl in TSPC_LOADS:
            cells = []
            for size in TSPC_SIZES:
                d, f = res[corner, size, cl]
                cells += [f"{d * 1e12:.1f}", f"> {F_END / 1e9:g}" if math.isinf(f) else
                          "fails" if f == 0 else f"{f / 1e9:.2f}"]
            lines.append(f"| {cl} | " + " | ".join(cells) + " |")
        lines.append("")
    path = OUT / "delay_tspc.md"
    path.write_text("\n".join(lines))
    return path, res


# ---------------------------------------------------------------- main

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m athalf.tables", description=__doc__.split("\n")[0])
    parser.add_argument("--folder", default=str(ROOT / "build" / "dev" / "tables"),
                        help="run folder for decks and waveforms")
    parser.add_argument("--only", choices=["gmid", "inverter", "tspc"], help="make one kind of table")
    args = parser.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        if args.only in (None, "gmid"):
            for device in GMID_DEVICES:
                print("wrote", gmid_table(device, args.folder)[0].relative_to(ROOT))
        if args.only in (None, "inverter"):
            print("wrote", inverter_table(args.folder)[0].relative_to(ROOT))
        if args.only in (None, "tspc"):
            print("wrote", tspc_table(args.folder)[0].relative_to(ROOT))
    except (NgspiceError, waves.WaveError) as error:
        print(f"Error: tables: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
