"""The lock sampler's sizing tables, swept in ngspice: `python3 -m athalf.samplersize`.

Writes doc/tables/delay_sampler.md, the table that blocks/lock_sampler.spice quotes. At tt,
ss_hot and ff_cold (athalf.corners), one deck a corner (build/dev/samplersize/CORNER):

- the PFD's output delay: the pfd with the real pump on its outputs (ib from a 20 uA bench
  sink, vctrl held at 0.85 V), ref and fb together through 50 ohm with 50 ps edges and the
  macro's wire loads, once with blocks/lock_sampler.spice on ref, fb, up and dn and once
  without: fb's rising edge to dn's and ref's to up's (50 % to 50 %), and what the
  sampler's load adds to each;
- the sampler's clock path: ref (its own copy of the source through 50 ohm) through a first
  inverter (each nfet / pfet width pair of FIRSTS, L 0.15), a res_high_po of W 0.35 and
  length LR (none at LR 0), a second inverter (SECOND), into the clock of a TSPC flip-flop
  with the block's sizes (FLOP below): ref's rising edge to the clock's (50 % to 50 %), for
  each first inverter and each LR of LENGTHS;
- the first inverter's load on its input (ref or fb): a node driven through R_LOAD from the
  source, with that inverter on it (its output into the resistor of LENGTHS_LOAD and the
  second inverter, as in the block) and without: the delay that it adds over R_LOAD
  (0.69 R C for a step), as a capacitance C.

A's threshold is about that clock delay, less the PFD's delay to dn, plus the flop's own
sampling offset; the block's thresholds themselves are blockparams' part "sampler"
(benches/lock_sampler.sp), and the table is only what picks the sizes.
Run folders default to build/dev/samplersize (waveforms never go in doc/).
"""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

from . import corners, pumpbench, waves
from .ngspice import NgspiceError, read_wrdata, run
from .tables import fet

ROOT = corners.ROOT
OUT = ROOT / "doc" / "tables" / "delay_sampler.md"
COMMAND = "python3 -m athalf.samplersize"
CORNERS = ("tt", "ss_hot", "ff_cold")
FIRSTS = ((0.42, 0.42), (0.42, 0.84), (0.84, 1.68))   # um: the first inverter's nfet, pfet
SECOND = (0.84, 1.68)                   # um: the second inverter's nfet, pfet
LENGTHS = (0, 25, 28, 29.5, 30, 35)     # um: the res_high_po's length (0: none)
LENGTH_LOAD = 28                        # um: the resistor behind the first inverter in the load deck
R_LOAD = 2e3                            # ohm: the load deck's source resistance
R_WIDTH = 0.35                          # um
CYCLES = 4                              # reference cycles; the delays are the last three's mean
T_FIRST = 1e-9
PERIOD = 5e-9
EDGE = 50e-12
# the TSPC flip-flop of blocks/lock_sampler.spice (its D at vss here): name, drain, gate,
# source, kind, W (um), L 0.15
FLOP = (("p1", "x", "d", "vdd", "pfet_01v8", 1.0), ("p2", "s1", "clk", "x", "pfet_01v8", 1.0),
        ("n1", "s1", "d", "vss", "nfet_01v8", 0.42), ("p3", "s2", "clk", "vdd", "pfet_01v8", 1.0),
        ("n2", "s2", "s1", "y", "nfet_01v8", 0.84), ("n3", "y", "clk", "vss", "nfet_01v8", 0.84),
        ("p4", "qb", "s2", "vdd", "pfet_01v8", 1.0), ("n4", "qb", "clk", "z", "nfet_01v8", 0.84),
        ("n5", "z", "s2", "vss", "nfet_01v8", 0.84))


class SizeError(RuntimeError):
    pass


def edge_delay(t, a, b, level, t_from):
    """Mean delay (s) from each rising crossing of A through LEVEL at or after T_FROM to the
    first rising crossing of B after it; raises SizeError when A has no such edge or B
    does not follow one of them within a period."""
    ta = waves.crossings(t, a, level, "rise")
    tb = waves.crossings(t, b, level, "rise")
    ta = ta[ta >= t_from]
    if ta.size == 0:
        raise SizeError("no rising edge of the input in the window")
    out = []
    for x in ta:
        after = tb[(tb > x) & (tb < x + PERIOD)]
        if after.size == 0:
            raise SizeError(f"no rising edge of the output within a period of {x * 1e9:.4g} ns")
        out.append(after[0] - x)
    return float(np.mean(out))


def chain_name(first, lr):
    return f"n{round(first[0] * 100)}p{round(first[1] * 100)}l{round(lr * 10)}"


def clock_path(c, node, first, lr):
    """The instance lines of one clock path named C from NODE: the first inverter (FIRST:
    nfet, pfet widths), the res_high_po of length LR (none at 0), the second inverter into
    k{C} (0.5 fF on each inner node, 1 fF on k{C}, as the block's wire loads)."""
    mid = f"m{c}" if lr else f"k1{c}"
    lines = [fet(f"i1n{c}", f"k1{c}", node, "0", "0", "nfet_01v8", first[0], 0.15),
             fet(f"i1p{c}", f"k1{c}", node, "vdd", "vdd", "pfet_01v8", first[1], 0.15),
             f"cwk1{c} k1{c} 0 0.5f"]
    if lr:
        lines += [f"XR{c} k1{c} m{c} 0 sky130_fd_pr__res_high_po w={R_WIDTH} l={lr:g}", f"cwm{c} m{c} 0 0.5f"]
    lines += [fet(f"i2n{c}", f"k{c}", mid, "0", "0", "nfet_01v8", SECOND[0], 0.15),
              fet(f"i2p{c}", f"k{c}", mid, "vdd", "vdd", "pfet_01v8", SECOND[1], 0.15),
              f"cwk{c} k{c} 0 1f"]
    return lines


def deck(corner):
    """(deck text, vector names) of one corner's run."""
    header = corners.header(corners.CORNERS[corner])
    vdd = corners.CORNERS[corner].vdd
    edges = T_FIRST + PERIOD * np.arange(CYCLES)
    clock = pumpbench.clock_pwl(edges, vdd, PERIOD, EDGE)
    cells = "\n".join((ROOT / "blocks" / f"{c}.spice").read_text() for c in ("pfd", "cp", "lock_sampler"))
    lines = [f"* lock sampler sizing ({COMMAND}), corner {corner}", header, cells,
             ".subckt flop vdd vss clk d"]
    lines += [fet(n, dd, g, s, "vdd" if k.startswith("p") else "vss", k, w, 0.15)
              for n, dd, g, s, k, w in FLOP]
    lines += [".ends flop", ".option method=trap", f"vdd vdd 0 {vdd}", f"vclk src 0 pwl({clock})",
              "ib ib 0 20u", f"vt2 t2 0 {vdd}", "vlo lo 0 0", "vc vctrl 0 0.85"]
    vectors = []
    for tag, sampler in (("s", True), ("n", False)):
        lines += [f"rref{tag} src ref{tag} 50", f"rfb{tag} src fb{tag} 50",
                  f"xpfd{tag} vdd 0 ref{tag} fb{tag} up{tag} upb{tag} dn{tag} dnb{tag} pfd",
                  f"xcp{tag} vdd 0 up{tag} upb{tag} dn{tag} dnb{tag} vctrl ib lo lo lo t2 cp",
                  f"cwr{tag} ref{tag} 0 6f", f"cwf{tag} fb{tag} 0 4f"]
        lines += [f"cw{n}{tag} {n}{tag} 0 1.5f" for n in ("up", "upb", "dn", "dnb")]
        if sampler:
            lines.append(f"xls{tag} vdd 0 ref{tag} fb{tag} up{tag} dn{tag} pok{tag} lock_sampler")
        vectors += [f"v(ref{tag})", f"v(fb{tag})", f"v(up{tag})", f"v(dn{tag})"]
    for first in FIRSTS:
        for lr in LENGTHS:
            c = chain_name(first, lr)
            lines += [f"r{c} src in{c} 50", f"cw{c} in{c} 0 6f", *clock_path(c, f"in{c}", first, lr),
                      f"xf{c} vdd 0 k{c} 0 flop"]
            vectors += [f"v(in{c})", f"v(k{c})"]
    lines += [f"rld0 src ld0 {R_LOAD:g}", "cwld0 ld0 0 1f"]
    vectors += ["v(ld0)"]
    for first in FIRSTS:
        c = "ld" + chain_name(first, LENGTH_LOAD)
        lines += [f"r{c} src in{c} {R_LOAD:g}", f"cw{c} in{c} 0 1f", *clock_path(c, f"in{c}", first, LENGTH_LOAD),
                  f"xf{c} vdd 0 k{c} 0 flop"]
        vectors += [f"v(in{c})"]
    tstop = edges[-1] + PERIOD / 2
    lines += [".control", f"tran 2p {tstop:.6e} 0 50p", "wrdata size.dat " + " ".join(vectors),
              ".endc", ".end", ""]
    return "\n".join(lines), vectors


def measure(corner, folder):
    """{'dn', 'up' (the PFD's delays with the sampler), 'dn_load', 'up_load' (what the
    sampler adds), 'chain': {(first, lr): delay}} in seconds, and 'input_f': {first:
    capacitance (F)} at CORNER."""
    text, vectors = deck(corner)
    work = Path(folder) / corner
    run(text, work, "size")
    t, cols = read_wrdata(work / "size.dat", len(vectors))
    keep = np.concatenate([[True], np.diff(t) > 0])
    v = {n: c[keep] for n, c in zip(vectors, cols)}
    t = t[keep]
    half = corners.CORNERS[corner].vdd / 2
    t_from = T_FIRST + PERIOD / 2
    out = {"chain": {}}
    for tag in ("s", "n"):
        out[f"dn_{tag}"] = edge_delay(t, v[f"v(fb{tag})"], v[f"v(dn{tag})"], half, t_from)
        out[f"up_{tag}"] = edge_delay(t, v[f"v(ref{tag})"], v[f"v(up{tag})"], half, t_from)
    res = {"dn": out["dn_s"], "up": out["up_s"], "dn_load": out["dn_s"] - out["dn_n"],
           "up_load": out["up_s"] - out["up_n"], "chain": {}, "input_f": {}}
    for first in FIRSTS:
        for lr in LENGTHS:
            c = chain_name(first, lr)
            res["chain"][(first, lr)] = edge_delay(t, v[f"v(in{c})"], v[f"v(k{c})"], half, t_from)
        c = "ld" + chain_name(first, LENGTH_LOAD)
        extra = edge_delay(t, v["v(ld0)"], v[f"v(in{c})"], half, t_from)
        res["input_f"][first] = extra / (math.log(2) * R_LOAD)
    return res


def table(results):
    """The markdown of doc/tables/delay_sampler.md from {corner: measure(...)}."""
    ps = lambda x: f"{x * 1e12:.1f}"
    lines = [f"Generated by athalf/samplersize.py (`{COMMAND}`); do not edit by hand.", "",
             "# Lock sampler: the PFD's output delay and the sampler's clock path", "",
             "Schematic, kit models at each corner (athalf.corners), 50 % to 50 % delays of rising "
             "edges, the mean of the last three of four reference cycles. Decks and their loads: "
             "athalf/samplersize.py's docstring.", "",
             "Quote as: doc/tables/delay_sampler.md, <corner>, <row>.", "",
             "## The PFD's delay to its outputs, with the sampler on them (ps)", "",
             "| corner | fb to dn | ref to up | sampler's load on dn | on up |", "|---|---|---|---|---|"]
    for c, r in results.items():
        lines.append(f"| {c} | {ps(r['dn'])} | {ps(r['up'])} | {ps(r['dn_load'])} | {ps(r['up_load'])} |")
    lines += ["", "## The first inverter's load on ref or fb (fF)", "",
              f"The delay that it adds to a node driven through {R_LOAD / 1e3:g} kOhm, over "
              f"0.69 x {R_LOAD / 1e3:g} kOhm (its output into the res_high_po of L {LENGTH_LOAD:g} um "
              "and the second inverter).", "",
              "| first inverter Wn / Wp (um) | " + " | ".join(results) + " |", "|---|" + "---|" * len(results)]
    for first in FIRSTS:
        lines.append(f"| {first[0]:g} / {first[1]:g} | "
                     + " | ".join(f"{results[c]['input_f'][first] * 1e15:.2f}" for c in results) + " |")
    lines += ["", "## The clock path: ref to the flop's clock (ps)", "",
              "A first inverter (Wn / Wp below, L 0.15), a res_high_po of W 0.35 and length LR "
              f"(LR 0: none), a second inverter (Wn {SECOND[0]:g} / Wp {SECOND[1]:g}), into the "
              "TSPC flop's clock.", ""]
    for first in FIRSTS:
        lines += [f"### First inverter Wn {first[0]:g} / Wp {first[1]:g} um", "",
                  "| LR (um) | " + " | ".join(results) + " | "
                  + " | ".join(f"less fb to dn, {c}" for c in results) + " |",
                  "|---|" + "---|" * (2 * len(results))]
        for lr in LENGTHS:
            d = [results[c]["chain"][(first, lr)] for c in results]
            e = [results[c]["chain"][(first, lr)] - results[c]["dn"] for c in results]
            lines.append(f"| {lr:g} | " + " | ".join(ps(x) for x in d) + " | "
                         + " | ".join(ps(x) for x in e) + " |")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--folder", default=str(ROOT / "build" / "dev" / "samplersize"))
    args = ap.parse_args(argv)
    try:
        results = {c: measure(c, args.folder) for c in CORNERS}
    except (NgspiceError, waves.WaveError, SizeError) as error:
        print(f"Error: {error}")
        return 1
    OUT.write_text(table(results) + "\n")
    print(f"wrote {OUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
