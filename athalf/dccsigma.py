"""Sigma of the corrected duty from the detector's devices: a design script.

    python3 -m athalf.dccsigma [--corner NAME] [--instances N]

The corrected duty settles where the detector's pump carries no net differential current
(its offset), so the duty's spread with mismatch is the spread of that offset. This script
takes it apart device by device, at one corner (tt unless --corner), on the schematic cells
(blocks/*.spice):
  1. sensitivity: the open-loop offset (OFFSET_DECK: the detector behind the real driver,
     its integrating nodes a and b joined by a 0 V source whose mean current over whole
     periods is the pump's imbalance; the driver's input a pulse train of duty 47, 50 and
     53 %; the offset is the clk_out duty, at vdd/2, where the fitted line through the three
     crosses zero current) with one MOSFET's threshold moved by +DV and -DV (a DC source in
     its gate lead: with_gate_source), per mV;
  2. sigma(Vt) of each device size from the kit's own mismatch model: N instances (default
     INSTANCES) of that size, diode-connected at 0.1 uA x W/L, in one .op of the corner's
     `_mm` section (athalf.corners.header with a seed), the sample deviation of their VGS
     (not a Pelgrom figure: tool-notes, the kit's size factor);
  3. sigma of the duty: the root sum of squares of sensitivity x sigma(Vt) over the devices,
     printed as dcc.sigma_duty_pct, with each device's share.
Not included: the resistors' and capacitors' mismatch (measured nil in the second attempt at
the specification's row 6, doc/failures/dcc-mismatch-attempt-2.md), the other cells of the
chain (the loop removes their duty error), and any correlation between devices.
Every failed run, fit or parse raises (an `Error` line, exit 1), never a zero.
"""
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import corners, ngspice, waves

ROOT = corners.ROOT
PERIOD = 1 / 2.4e9
DV = 0.005                  # V: the threshold step for the sensitivity
INSTANCES = 40              # devices of one size for its sigma(Vt)
DUTIES = (0.47, 0.50, 0.53)  # the driver's input duty (clk_out is its complement)
TSTOP = 40e-9               # the open-loop run; the last WINDOW periods are measured
WINDOW = 40
EDGE = 30e-12               # the driver input's rise and fall
IB = 20e-6                  # the detector's reference current (the bias block's ib_det)


class SigmaError(ValueError):
    pass


def _subckt(cells, name):
    match = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\b(.*?)^\s*\.ends", cells,
                      re.M | re.I | re.S)
    if not match:
        raise SigmaError(f"the netlist holds no {name}")
    return match


def devices(cells, subckt="dcc_detector"):
    """The MOSFETs of SUBCKT in CELLS: a list of dicts (name, d, g, s, b, model, w, l)."""
    body = re.sub(r"\n\s*\+", " ", _subckt(cells, subckt)[1])
    out = []
    for line in body.split("\n"):
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or "fet" not in words[5]:
            continue
        keys = dict(w.split("=", 1) for w in words[6:] if "=" in w)
        try:
            w, l = float(keys["w"]), float(keys["l"])
        except (KeyError, ValueError):
            raise SigmaError(f"{words[0]}: no numeric w and l") from None
        out.append(dict(name=words[0], d=words[1], g=words[2], s=words[3], b=words[4],
                        model=words[5], w=w, l=l))
    if not out:
        raise SigmaError(f"{subckt} holds no MOSFET")
    return out


def is_pfet(model):
    return "pfet" in model.lower()


def with_gate_source(cells, name, dv, subckt="dcc_detector"):
    """CELLS with the gate of device NAME (in SUBCKT) behind a DC source that moves its
    threshold by DV (V, magnitude): the gate sees V(g) - DV (nfet) or V(g) + DV (pfet)."""
    match = _subckt(cells, subckt)
    lines = match[1].split("\n")
    hits = [k for k, line in enumerate(lines) if line.split()[:1] == [name]]
    if len(hits) != 1:
        raise SigmaError(f"{subckt} has {len(hits)} devices named {name}, not one")
    words = lines[hits[0]].split()
    gate, inner = words[2], f"gdvt_{name.lower()}"
    words[2] = inner
    if is_pfet(words[5]):
        source = f"Vdvt_{name} {inner} {gate} dc {dv:.6g}"
    else:
        source = f"Vdvt_{name} {gate} {inner} dc {dv:.6g}"
    lines[hits[0]] = " ".join(words) + "\n" + source
    return cells[:match.start(1)] + "\n".join(lines) + cells[match.end(1):]


def zero_duty(duties, currents):
    """The duty at which the line fitted through (duties, currents) crosses zero current.
    SigmaError with fewer than two points, a flat line or a zero outside the points' span
    stretched by its own width on each side."""
    d = np.asarray(duties, dtype=float)
    i = np.asarray(currents, dtype=float)
    if d.size < 2 or d.shape != i.shape or not (np.all(np.isfinite(d)) and np.all(np.isfinite(i))):
        raise SigmaError("the offset needs two finite points or more")
    k, c = np.polyfit(d, i, 1)
    if k == 0 or not math.isfinite(k):
        raise SigmaError("the pump's current does not move with the duty")
    zero = -c / k
    span = d.max() - d.min()
    if not (d.min() - span <= zero <= d.max() + span):
        raise SigmaError(f"the zero-current duty {zero:.4f} lies far outside the points")
    return float(zero)


def sample_sigma(values):
    """The sample standard deviation of VALUES (30 or more, finite)."""
    v = np.asarray(values, dtype=float)
    if v.ndim != 1 or v.size < 30 or not np.all(np.isfinite(v)):
        raise SigmaError("sigma(Vt) needs 30 finite values or more")
    return float(np.std(v, ddof=1))


def combine(sensitivities, sigmas):
    """(total, shares): sqrt(sum((S_k sigma_k)^2)) over the devices, and each device's term
    |S_k sigma_k|, largest first, as a list of (name, term). The two dicts must have the
    same keys."""
    if not sensitivities or set(sensitivities) != set(sigmas):
        raise SigmaError("sensitivities and sigmas must name the same devices")
    terms = {k: abs(sensitivities[k] * sigmas[k]) for k in sensitivities}
    if not all(math.isfinite(t) for t in terms.values()):
        raise SigmaError("a term is not finite")
    total = math.sqrt(sum(t * t for t in terms.values()))
    return total, sorted(terms.items(), key=lambda kv: -kv[1])


def offset_deck(header, cells, duty, tstop=TSTOP, probes="", data="offset.txt", extra=""):
    """The open-loop deck at input DUTY: clk_out and the pump's imbalance iab written to
    DATA, then any further PROBES (vectors, space-separated), until TSTOP; EXTRA: further
    lines (a .ic) before the control block."""
    return f"""* dcc_detector offset, open loop, behind dcc_driver
{header}
{cells}
.option method=trap
vdd vdd 0 {{vdd}}
vin in 0 pulse(0 {{vdd}} 0 {EDGE:g} {EDGE:g} {duty * PERIOD - EDGE:.6e} {PERIOD:.9e})
xdrv vdd 0 in clk dcc_driver
cload clk 0 200f
iib ib 0 {IB:g}
ven en 0 {{vdd}}
xdet vdd 0 clk errp errn ib en dcc_detector
vab xdet.a xdet.b dc 0
{extra}
.control
tran 1p {tstop:g} 0 8.3p
let iab = i(vab)
wrdata {data} v(clk) iab {probes}
.endc
.end
"""


def offset(folder, header, cells, vdd):
    """The detector's open-loop offset: the clk_out duty (0..1) at zero pump current."""
    duties, currents = [], []
    for k, duty in enumerate(DUTIES):
        sub = Path(folder) / f"d{k}"
        ngspice.run(offset_deck(header, cells, duty), sub, "offset")
        t, (clk, iab) = ngspice.read_wrdata(sub / "offset.txt", 2)
        keep = np.concatenate([[True], np.diff(t) > 0])
        t, clk, iab = t[keep], clk[keep], iab[keep]
        rises = waves.crossings(t, clk, vdd / 2, "rise")
        rises = rises[rises >= t[-1] - WINDOW * PERIOD]
        if rises.size < 2:
            raise SigmaError("clk_out has fewer than two rising edges in the window")
        a, b = rises[0], rises[-1]
        duties.append(waves.duty(t, clk, vdd / 2, t_from=a - 1e-13))
        inside = (t >= a) & (t <= b)
        currents.append(np.trapezoid(iab[inside], t[inside]) / (b - a))
    return zero_duty(duties, currents)


def vt_deck(header, groups, count):
    """One .op of COUNT diode-connected instances of each (model, w, l) in GROUPS."""
    lines = ["* sigma(Vt) of each device size", header, ".option method=trap",
             "vdd vdd 0 {vdd}"]
    for g, (model, w, l) in enumerate(groups):
        current = 0.1e-6 * w / l
        for k in range(count):
            node = f"n{g}_{k}"
            if is_pfet(model):
                lines += [f"xm{g}_{k} {node} {node} vdd vdd {model} w={w:g} l={l:g}",
                          f"i{g}_{k} {node} 0 {current:.6g}"]
            else:
                lines += [f"xm{g}_{k} {node} {node} 0 0 {model} w={w:g} l={l:g}",
                          f"i{g}_{k} vdd {node} {current:.6g}"]
    lines += [".control", "op", "print all", ".endc", ".end", ""]
    return "\n".join(lines)


def sigma_vt(folder, corner, groups, count, seed=1):
    """{(model, w, l): sigma of VGS (V)} over COUNT instances of each, mismatch on."""
    header = corners.header(corner, seed)
    folder = Path(folder) / "vt"
    _, log = ngspice.run(vt_deck(header, groups, count), folder, "vt")
    values = {}
    for line in log.split("\n"):
        match = re.match(r"^\s*n(\d+)_(\d+)\s*=\s*(" + ngspice.NUMBER + r")\s*$", line)
        if match:
            values[(int(match[1]), int(match[2]))] = float(match[3])
    vdd = corner.vdd
    out = {}
    for g, group in enumerate(groups):
        vgs = [values.get((g, k)) for k in range(count)]
        if any(v is None for v in vgs):
            raise SigmaError(f"the .op printed no voltage for some instances of {group}")
        if is_pfet(group[0]):
            vgs = [vdd - v for v in vgs]
        out[group] = sample_sigma(vgs)
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    name, count = "tt", INSTANCES
    args = list(argv)
    while args:
        flag = args.pop(0)
        if flag == "--corner" and args:
            name = args.pop(0)
        elif flag == "--instances" and args:
            count = int(args.pop(0))
        else:
            print("Error: usage: python3 -m athalf.dccsigma [--corner NAME] [--instances N]")
            return 2
    corner = corners.CORNERS[name]
    folder = ROOT / "build" / "dev" / "dccsigma" / name
    header = corners.header(corner)
    cells = ngspice.netlist_text()
    found = [d for d in devices(cells) if d["d"] != d["s"]]    # not the dummies (d = s = vdd)
    base = offset(folder / "base", header, cells, corner.vdd)
    print(f"dcc.offset_pct = {100 * base:.4f}", flush=True)
    sens = {}
    for d in found:
        up = offset(folder / f"{d['name']}_up", header,
                    with_gate_source(cells, d["name"], DV), corner.vdd)
        down = offset(folder / f"{d['name']}_down", header,
                      with_gate_source(cells, d["name"], -DV), corner.vdd)
        sens[d["name"]] = 100 * (up - down) / (2 * DV * 1e3)      # % of duty per mV
        print(f"dcc.sens_pct_per_mv.{d['name']} = {sens[d['name']]:.5f}", flush=True)
    groups = sorted({(d["model"], d["w"], d["l"]) for d in found})
    sig = sigma_vt(folder, corner, groups, count)
    for (model, w, l), s in sig.items():
        print(f"# sigma(Vt) {model.split('__')[-1]} W {w:g} L {l:g}: {s * 1e3:.2f} mV "
              f"({count} instances)")
    sigmas = {d["name"]: sig[(d["model"], d["w"], d["l"])] * 1e3 for d in found}
    total, shares = combine(sens, sigmas)
    for name_k, term in shares[:10]:
        print(f"# {name_k}: {term:.4f} % ({100 * term * term / (total * total):.1f} % of the variance)")
    print(f"dcc.sigma_duty_pct = {total:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:          # a script that can't make its figures fails
        print(f"Error: dccsigma: {type(error).__name__}: {error}")
        sys.exit(1)
