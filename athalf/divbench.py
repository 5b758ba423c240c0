"""Bench of the feedback divider: `python3 -m athalf.divbench [corner] [--quick] [--bias] [--seed=N]`.

A design bench (not one of signoff's): it runs the level netlists/fbdiv.spice
and its four cells on transistors at one corner (tt, ss_hot or ff_cold;
default the corner that $SIGNOFF_CORNER names, else tt) and prints
`name = value` lines. Run folder: $SIGNOFF_DIR, else build/dev/fbdiv/<corner>.
One ngspice process at a time.

Decks:
1. `main`: benches/fbdiv.sp at 2.40 GHz, the tank's common mode and amplitude
   at the corner as the vco block's header gives them (TANK), 125 ns from
   power-up. Figures: fb_count_min/_max (input periods counted in each fb
   period after T_FROM: both 12 when the divider divides by 12), fb_mhz,
   fb_duty, fb_alternation_ps (the mean of |delay(k) - delay(k - 1)| over the
   last 20 fb cycles, delay(k) being fb's rising edge k less the ideal tank's
   rising zero crossing that it follows: fb's edge delay changing from one
   cycle to the next, as a divider whose load depends on its state makes it;
   0 for a steady delay), fb50_count_min/_max (fb periods in each
   fb50 period: 4), fb50_mhz, fb50_duty, cml_swing_v (single-ended peak to
   peak of div2_cml's outputs), c1_duty (cml2cmos out), cin_ff and rin_kohm
   (div2_cml's input admittance on inp at the fundamental: the tank's load),
   v_ib (the ib pin's mean voltage, the headroom left to the bias's sink),
   and the mean supply current of each block, i_<instance>_<cell>_ua, and of
   the whole, i_total_ma.
2. the sweep, 50 ns or more each: input frequency FREQS at the corner's
   tank; at 2.40 GHz, amplitude 0.25 and 0.6 V at the corner's common mode
   and the two EDGES beyond the tank's spread; ib at 0.7 and 1.3 times
   20 uA (the bias block's spread over corners). Figures ok_<point> (1 when
   every fb period holds exactly 12 input periods and fb swings rail to rail,
   else 0; the window holds six fb periods or more), range_lo_ghz and
   range_hi_ghz (the lowest and highest FREQS for which every FREQS point
   between them and 2.40 GHz divides correctly: the ends of FREQS when all
   do, so not limits found), and
   sweep_fails (the number of sweep points that do not divide by 12).
3. `clk50`: two div2_tspc on a 200 MHz reference (50 ps edges through
   50 ohm) from power-up, clk50 loaded by 10 fF: clk50_count_min/_max
   (reference periods in each clk50 period: 4), clk50_duty, and
   ref_alternation_ps (as fb_alternation_ps, for ref's edge after the 50 ohm
   against the ideal source's edge, over the last 20 reference cycles).
4. `states`: every initial state. Eight div2_tspc (each of the 2^3 levels
   of their dynamic nodes a, b, qb) at 1.2 GHz and sixteen div3_cmos (each of
   the 2^4 levels of their four latches) at 600 MHz, each from its own kit
   inverter driver; every one must divide exactly after 3 ns (div3_cmos on
   both its outputs, out and aux).
   Figures states_tspc_ok and states_div3_ok (the number that do, of 8 and 16).

`--quick` runs only the main deck; `--seed=N` draws mismatch sample N (the
kit's _mm models) in every deck. ib comes from a bench sink of 20 uA (ramped
with the supply), or with `--bias` from the bias block (its ib_cml port), whose
own start-up (about a microsecond) is longer than these runs: the whole deck
then starts from its operating point, with steady supplies. A run that
fails, or a figure that can't be made, raises and exits non-zero with a line
that starts with `Error`. Each corner takes about 2 to 3 minutes.
Run folder for design work: set SIGNOFF_DIR to a folder outside the repo.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import corners, ngspice, waves

ROOT = corners.ROOT
DECK = ROOT / "benches" / "fbdiv.sp"
LEVEL = ROOT / "netlists" / "fbdiv.spice"
CELLS = ("div2_cml", "cml2cmos", "div2_tspc", "div3_cmos")
INSTANCES = {"xcml": "div2_cml", "xc2c": "cml2cmos", "xt600": "div2_tspc", "xd3": "div3_cmos",
             "xt100": "div2_tspc", "xt50": "div2_tspc"}

F_NOM = 2.40e9
# The tank's common mode and single-ended peak amplitude (V) at 2.40 GHz, vctrl 0.85 V, as
# the vco block's header gives them measured at each corner; a corner not listed takes OTHER.
TANK = {"tt": (1.03, 0.66), "ss_hot": (0.97, 0.63), "ff_cold": (1.10, 0.68)}
TANK_OTHER = (1.0, 0.6)
FREQS = (1.0e9, 1.4e9, 1.8e9, 2.2e9, 2.7e9, 3.0e9, 3.5e9, 4.0e9, 4.5e9)
# (common mode, amplitude) beside the corner's own: amplitude 0.25 and 0.6 V at the corner's
# common mode, and two edges beyond the vco's spread over codes and vctrl (common mode 0.94
# to 1.10 V, amplitude 0.52 to 0.77 V): 0.8 V with 0.25 V, and 1.15 V with 0.85 V.
EDGES = ((0.8, 0.25), (1.15, 0.85))
IBIAS = (14e-6, 26e-6)
RATIO, RATIO50 = 12, 4
T_MAIN, T_SWEEP = 125e-9, 50e-9   # T_MAIN: 22 fb edges after T_FROM, for fb_alternation_ps
T_FROM = 15e-9                  # start of the measuring window (power-up and settling before)
STEPS_A_PERIOD = 60             # time step at most 1/60 of the input period


def corner_of(argv):
    names = [a for a in argv if not a.startswith("-")]
    if names:
        if names[0] not in corners.CORNERS:
            raise ValueError(f"unknown corner {names[0]}: use one of {', '.join(corners.CORNERS)}")
        return corners.CORNERS[names[0]]
    return corners.current()


def run_folder(corner):
    path = os.environ.get("SIGNOFF_DIR")
    path = Path(path) if path else ROOT / "build" / "dev" / "fbdiv" / corner.name
    path.mkdir(parents=True, exist_ok=True)
    return path


def cells_text():
    """$SIGNOFF_NETLIST when signoff gives one, else the four cells (and bias when it exists)."""
    if os.environ.get("SIGNOFF_NETLIST"):
        text = ngspice.netlist_text()
    else:
        names = list(CELLS) + (["bias"] if (ROOT / "blocks" / "bias.spice").is_file() else [])
        text = "\n".join((ROOT / "blocks" / f"{n}.spice").read_text() for n in names)
    missing = [c for c in CELLS if not ngspice.has_cell(text, c)]
    if missing:
        raise RuntimeError(f"the cells lack {', '.join(missing)}")
    return text


def flat_level(text=None):
    """The body of the fbdiv level at top level, each instance's vdd pin through an ammeter."""
    text = LEVEL.read_text() if text is None else text
    match = re.search(r"^\.subckt\s+fbdiv\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise RuntimeError("netlists/fbdiv.spice holds no .subckt fbdiv")
    if match[1].split() != ["vdd", "vss", "inp", "inn", "ib", "fb", "fb50", "fb200"]:
        raise RuntimeError(f"fbdiv's ports are {match[1]}, not those of doc/blocks.md")
    lines, found = ["* the fbdiv level, flat; vi<instance> measures each block's supply current"], {}
    for line in match[2].split("\n"):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0][0].lower() == "x":
            name, cell = words[0].lower(), words[-1].lower()
            if words[1].lower() != "vdd":
                raise RuntimeError(f"instance {name}: its first pin is {words[1]}, not vdd")
            found[name] = cell
            lines.append(f"vi{name} vdd vdd_{name} 0")
            line = " ".join([words[0], f"vdd_{name}"] + words[2:])
        lines.append(line)
    if found != INSTANCES:
        raise RuntimeError(f"fbdiv's instances are {found}, not the {INSTANCES} that this bench reads")
    return "\n".join(lines)


USE_BIAS = False    # --bias: the real bias block instead of the bench's sink


def bias_lines(cells):
    if USE_BIAS:
        if not ngspice.has_cell(cells, "bias"):
            raise RuntimeError("--bias: the cells hold no bias block")
        # The real bias block on its own supply, steady from t = 0 (its start-up takes about
        # a microsecond, longer than these runs: the run starts from its operating point);
        # ib_cml into ib, the other outputs sinking from vdd.
        return ("* bias: the bias block, ib_cml into ib, the other outputs sinking from vdd\n"
                "vsupply_bias vddbias 0 {vdd}\n"
                "xbias vddbias vss vddbias vdd vdd ibs vdd vdd vdd bias\n"
                "viib ib ibs 0\n"), True
    return ("* bias: a bench sink of ibias from ib, ramped with the supply\n"
            "iib ibs vss pwl(0 0 1n {ibias})\n"
            "viib ib ibs 0\n"), False


def deck(header, cells, params, tstop, probes, currents=True):
    """benches/fbdiv.sp with the models, cells, flat level, params and a control block."""
    title, _, body = DECK.read_text().partition("\n")
    body = body.rsplit(".end", 1)[0]
    if USE_BIAS:
        # The whole deck from its operating point: a supply ramp would kick the bias's
        # slow gate line through its sinks' overlap capacitance (see bias_lines).
        body, n = re.subn(r"^(vsupply vdd 0 )pwl\(0 0 1n \{vdd\}\)", r"\1{vdd}", body, flags=re.M)
        if n != 1:
            raise RuntimeError("benches/fbdiv.sp: no ramped vsupply line to hold steady")
    bias, _ = bias_lines(cells)
    ctrl = [".control", "run", f"wrdata fbdiv.txt {' '.join(probes)}"]
    if currents:
        window = f"from={T_FROM} to={tstop}"
        for name in list(INSTANCES) + ["supply"]:
            ammeter = "vsupply" if name == "supply" else f"vi{name}"
            sign = "-" if name == "supply" else ""   # the supply delivers; an ammeter passes it on
            ctrl += [f"meas tran i_{name} avg i({ammeter}) {window}", f"let ia_{name} = {sign}i_{name}",
                     f"print ia_{name}"]
        ctrl += [f"meas tran vib avg v(ib) {window}", "print vib",
                 f"meas tran iib avg i(viib) {window}", "print iib"]
    ctrl += [".endc"]
    par = " ".join(f"{k}={v}" for k, v in params.items())
    return "\n".join([title, header, cells, flat_level(), body, f".param {par}", bias,
                      f".tran {params['tmax']} {tstop} 0 {params['tmax']}", *ctrl, ".end", ""])


def read(path, columns):
    """read_wrdata, keeping the first sample of each time: ngspice writes near breakpoints
    steps shorter than its printed digits, which would repeat a time. A time that goes back,
    or a value that is not finite, raises."""
    t, cols = ngspice.read_wrdata(path, columns)
    if not all(np.all(np.isfinite(a)) for a in [t, *cols]):
        raise ngspice.NgspiceError(f"{path}: a NaN or an infinity in the data")
    keep = np.concatenate([[True], np.diff(t) != 0])
    if np.any(np.diff(t[keep]) <= 0):
        raise ngspice.NgspiceError(f"{path}: time does not rise")
    return t[keep], [c[keep] for c in cols]


WHOLE = 0.1    # an output period within 0.1 input period of a whole number counts as whole


def _times(edges, what, least):
    """EDGES as a rising one-dimensional array of finite times, LEAST of them or more."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise waves.WaveError(f"the {what} edges must be a one-dimensional array of finite times")
    if edges.size < least:
        raise waves.WaveError(f"{edges.size} {what} edges, fewer than {least}")
    if np.any(np.diff(edges) <= 0):
        raise waves.WaveError(f"the {what} edges do not rise")
    return edges


def _count(x):
    """A count as a figure: an int when whole, else the float (which no ratio equals)."""
    x = float(x)
    return int(x) if x.is_integer() else x


def counts(edges_in, edges_out):
    """Input periods in each output period (between successive output rising edges).

    Each output edge is placed on the input's cycle count by interpolation between the input
    edges, so that an output edge that falls next to an input edge is counted once, not 11 or
    13 times by a picosecond either way; the counts are rounded to whole periods. An output
    period that is not within WHOLE of a whole number of input periods (an output that is not
    locked to the input, such as a divider running free) keeps its fractional count, rounded
    to 0.001, so that it can't pass as a whole ratio. Output edges outside the input's edges
    are dropped; fewer than two input edges, or fewer than two output edges inside them, raise.
    """
    edges_in = _times(edges_in, "input", 2)
    edges_out = _times(edges_out, "output", 0)
    edges_out = edges_out[(edges_out > edges_in[0]) & (edges_out < edges_in[-1])]
    if edges_out.size < 2:
        raise waves.WaveError("fewer than two output edges inside the input's edges")
    index = np.interp(edges_out, edges_in, np.arange(edges_in.size))
    n = np.diff(index)
    whole = np.rint(n)
    return np.where(np.abs(n - whole) <= WHOLE, whole, np.round(n, 3))


ALT_LAST = 20    # an alternation is taken over the last 20 output cycles (21 edges)


def edge_delays(edges_in, edges_out):
    """The delay of each output edge after the input edge that it follows, on one count.

    The output must be locked to the input (every output period within WHOLE of a whole
    number of input periods, as in counts); the first output edge is timed from the last
    input edge before it, and each later one from the input edge that lies that whole number
    of input periods further on, so that a delay near a whole input period does not jump by
    one. Output edges outside the input's edges are dropped. Fewer than two of them, an
    output that is not locked, or garbled edges raise WaveError. Returns an array (s).
    """
    edges_in = _times(edges_in, "input", 2)
    edges_out = _times(edges_out, "output", 0)
    edges_out = edges_out[(edges_out >= edges_in[0]) & (edges_out < edges_in[-1])]
    if edges_out.size < 2:
        raise waves.WaveError("fewer than two output edges inside the input's edges")
    index = np.interp(edges_out, edges_in, np.arange(edges_in.size))
    steps = np.diff(index)
    whole = np.rint(steps)
    if np.any(np.abs(steps - whole) > WHOLE):
        raise waves.WaveError("the output is not locked to the input: a period is not a whole "
                              "number of input periods")
    j = int(np.floor(index[0])) + np.concatenate([[0], np.cumsum(whole)]).astype(int)
    if j[-1] > edges_in.size - 1:
        raise waves.WaveError("the output's edges run past the input's")
    return edges_out - edges_in[j]


def alternation(edges_in, edges_out, last=ALT_LAST):
    """Mean of |delay(k) - delay(k - 1)| over the LAST output cycles (s): how much the
    output edge's delay from its input edge changes from one cycle to the next (for a delay
    that alternates a, b, a, b: |a - b|; for a steady one 0). LAST + 1 output edges or more
    inside the input's edges; see edge_delays."""
    last = int(last)
    if last < 1:
        raise waves.WaveError(f"an alternation needs one output cycle or more, not {last}")
    delays = edge_delays(edges_in, edges_out)
    if delays.size < last + 1:
        raise waves.WaveError(f"{delays.size} output edges, fewer than the {last + 1} of an alternation")
    return float(np.mean(np.abs(np.diff(delays[-(last + 1):]))))


def _wave(t, v):
    """T and V as one-dimensional finite arrays of one length, time strictly rising."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise waves.WaveError("time and value must be one-dimensional arrays of one length, two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise waves.WaveError("the waveform holds a NaN or an infinity")
    if np.any(np.diff(t) <= 0):
        raise waves.WaveError("time must rise strictly")
    return t, v


def _supply(vdd):
    vdd = float(vdd)
    if not np.isfinite(vdd) or vdd <= 0:
        raise waves.WaveError(f"vdd must be a positive voltage, not {vdd}")
    return vdd


def full_swing(t, v, edges, vdd):
    """True when v goes below 10% and above 90% of vdd in every period between EDGES
    (two edges or more, rising)."""
    t, v = _wave(t, v)
    vdd = _supply(vdd)
    edges = _times(edges, "period", 2)
    for a, b in zip(edges[:-1], edges[1:]):
        seg = v[(t >= a) & (t <= b)]
        if seg.size == 0 or seg.min() > 0.1 * vdd or seg.max() < 0.9 * vdd:
            return False
    return True


def division(t, vin, vout, vdd, t_from, level_in):
    """(min count, max count, rail to rail) of input periods in each output period after t_from.

    An output with fewer than three rising edges after t_from (a divider that stopped) gives
    (0, 0, False), a result that no ratio passes; an input with fewer than two rising edges,
    or a garbled waveform, raises WaveError.
    """
    vdd = _supply(vdd)
    ein = waves.crossings(t, vin, level_in, "rise")
    if ein.size < 2:
        raise waves.WaveError(f"the input has {ein.size} rising crossings of {level_in:g}, fewer than two")
    eout = waves.crossings(t, vout, vdd / 2, "rise")
    eout = eout[eout >= t_from]
    if eout.size < 3:
        return 0, 0, False
    n = counts(ein, eout)
    return _count(n.min()), _count(n.max()), full_swing(t, vout, eout, vdd)


def phasor(t, v, f):
    """Complex amplitude of v at frequency f, by least squares over whole periods."""
    t, v = _wave(t, v)
    f = float(f)
    if not np.isfinite(f) or f <= 0:
        raise waves.WaveError(f"a phasor needs a positive frequency, not {f}")
    whole = int(np.floor((t[-1] - t[0]) * f))
    if whole < 4:
        raise waves.WaveError("a phasor needs four whole periods or more")
    # Uniform resampling over exactly WHOLE periods (40 samples a period, the period's end
    # not repeated), so that the fit weighs time equally whatever the step and the harmonics
    # are orthogonal to the fundamental.
    tu = t[0] + np.arange(40 * whole) / (40 * f)
    vu = np.interp(tu, t, v)
    w = 2 * np.pi * f * tu
    a, b, _ = np.linalg.lstsq(np.column_stack([np.cos(w), np.sin(w), np.ones_like(w)]), vu, rcond=None)[0]
    return complex(a, -b)


PROBES = ["v(tp)", "v(tn)", "v(inp)", "v(fb)", "v(fb50)", "v(c1p)", "v(c1n)", "v(c1)"]


def run_point(folder, header, cells, name, vdd, vcm, vamp, fin=F_NOM, ibias=20e-6,
              tstop=T_SWEEP, full=False):
    params = {"vdd": vdd, "fin": fin, "vcm": vcm, "vamp": vamp, "ibias": ibias, "tstop": tstop,
              "tmax": f"{1 / (STEPS_A_PERIOD * fin):.4g}"}
    found, _ = ngspice.run(deck(header, cells, params, tstop, PROBES, currents=full), folder, name)
    t, (tp, tn, inp, fb, fb50, c1p, c1n, c1) = read(folder / "fbdiv.txt", len(PROBES))
    lo, hi, swing = division(t, tp - tn, fb, vdd, T_FROM, 0.0)
    out = {"fb_count_min": lo, "fb_count_max": hi, "ok": int(lo == hi == RATIO and swing)}
    if not full:
        return out
    # fb's edge delay from the ideal tank's rising zero crossings, cycle to cycle.
    edges_fb = waves.crossings(t, fb, vdd / 2, "rise")
    out["fb_alternation_ps"] = alternation(waves.crossings(t, tp - tn, 0.0, "rise"),
                                           edges_fb[edges_fb >= T_FROM]) * 1e12
    keep = t >= T_FROM
    out["fb_mhz"] = waves.frequency(t, fb, vdd / 2, T_FROM) / 1e6
    out["fb_duty"] = waves.duty(t, fb, vdd / 2, T_FROM)
    lo50, hi50, swing50 = division(t, fb, fb50, vdd, T_FROM, vdd / 2)
    out.update(fb50_count_min=lo50, fb50_count_max=hi50, fb50_ok=int(lo50 == hi50 == RATIO50 and swing50))
    out["fb50_mhz"] = waves.frequency(t, fb50, vdd / 2, T_FROM) / 1e6
    out["fb50_duty"] = waves.duty(t, fb50, vdd / 2, T_FROM)
    out["cml_swing_v"] = float(min(np.ptp(c1p[keep]), np.ptp(c1n[keep])))
    out["c1_duty"] = waves.duty(t, c1, vdd / 2, T_FROM)
    # Input admittance of div2_cml on inp at the fundamental (the tank's load).
    current = (tp - inp) / 100.0
    y = phasor(t[keep], current[keep], fin) / phasor(t[keep], inp[keep], fin)
    out["cin_ff"] = y.imag / (2 * np.pi * fin) * 1e15
    out["rin_kohm"] = (1 / y.real / 1e3) if y.real > 0 else float("inf")
    for inst, cell in INSTANCES.items():
        out[f"i_{inst}_{cell}_ua"] = ngspice.need(found, f"ia_{inst}")[0] * 1e6
    out["i_total_ma"] = ngspice.need(found, "ia_supply")[0] * 1e3
    out["v_ib"] = ngspice.need(found, "vib")[0]
    out["ib_ua"] = ngspice.need(found, "iib")[0] * 1e6
    return out


DRIVER = """
* bench driver: a kit inverter pair, as a logic output would drive a clock pin
.subckt bdrv vdd vss a y
xn1 m a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn2 y m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends
"""


def run_clk50(folder, header, cells, vdd):
    """Two div2_tspc on a 200 MHz reference: ratio 4 from power-up; and ref's own edge
    delay alternation from the ideal source's edges (the first div2_tspc's state-dependent
    clock load, seen through the 50 ohm of the source)."""
    t_ref, tstop = 5e-9, 160e-9
    text = "\n".join([
        "clk50 path: two div2_tspc on the 200 MHz reference", header, cells,
        f".param vdd={vdd}",
        "vsupply vdd 0 pwl(0 0 1n {vdd})",
        f"vref rs 0 pulse(0 {{vdd}} 2n 50p 50p {t_ref / 2 - 50e-12:.4g} {t_ref:.4g})",
        "rref rs ref 50",
        "x1 vdd 0 ref r100 div2_tspc", "ccw_r100 r100 0 1.5f",
        "x2 vdd 0 r100 clk50 div2_tspc", "cload clk50 0 10f",
        ".option method=trap", f".tran 5p {tstop} 0 5p",
        ".control", "run", "wrdata clk50.txt v(ref) v(clk50) v(rs)", ".endc", ".end", ""])
    ngspice.run(text, folder, "clk50")
    t, (ref, clk50, rs) = read(folder / "clk50.txt", 3)
    lo, hi, swing = division(t, ref, clk50, vdd, 20e-9, vdd / 2)
    edges_ref = waves.crossings(t, ref, vdd / 2, "rise")
    alt = alternation(waves.crossings(t, rs, vdd / 2, "rise"), edges_ref[edges_ref >= 20e-9])
    return {"clk50_count_min": lo, "clk50_count_max": hi, "clk50_ok": int(lo == hi == RATIO50 and swing),
            "clk50_duty": waves.duty(t, clk50, vdd / 2, 20e-9), "ref_alternation_ps": alt * 1e12}


def run_states(folder, header, cells, vdd):
    """Every initial state of div2_tspc (1.2 GHz) and div3_cmos (600 MHz, both its outputs)
    must divide after 3 ns."""
    lines = ["initial states of div2_tspc and div3_cmos", header, cells, DRIVER, f".param vdd={vdd}",
             "vsupply vdd 0 {vdd}",
             "vck12 s12 0 pulse(0 {vdd} 0.2n 40p 40p 377p 833.3p)",
             "vck6 s6 0 pulse(0 {vdd} 0.2n 40p 40p 793p 1666.7p)"]
    ic, probes = [], []
    hi = f"{vdd}"
    for k in range(8):
        a, b, qb = (k >> 2) & 1, (k >> 1) & 1, k & 1
        lines += [f"xdt{k} vdd 0 s12 ct{k} bdrv", f"xt{k} vdd 0 ct{k} ot{k} div2_tspc", f"cot{k} ot{k} 0 5f"]
        ic += [f"v(xt{k}.a)={hi if a else 0}", f"v(xt{k}.b)={hi if b else 0}", f"v(xt{k}.qb)={hi if qb else 0}"]
        probes += [f"v(ct{k})", f"v(ot{k})"]
    for k in range(16):
        m1, q1, m2, q2 = (k >> 3) & 1, (k >> 2) & 1, (k >> 1) & 1, k & 1
        lines += [f"xdd{k} vdd 0 s6 cd{k} bdrv", f"xd{k} vdd 0 cd{k} od{k} oa{k} div3_cmos", f"cod{k} od{k} 0 5f",
                  f"coa{k} oa{k} 0 5f"]
        for n, v in ((1, m1), (2, m2)):
            ic += [f"v(xd{k}.m{n})={hi if v else 0}", f"v(xd{k}.mb{n})={0 if v else hi}"]
        for n, v in ((1, q1), (2, q2)):
            ic += [f"v(xd{k}.q{n})={hi if v else 0}", f"v(xd{k}.qb{n})={0 if v else hi}"]
        probes += [f"v(cd{k})", f"v(od{k})"]
    probes += [f"v(oa{k})" for k in range(16)]     # div3_cmos's second output, aux
    lines += [".ic " + " ".join(ic), ".option method=trap", ".tran 10p 20n 0 10p",
              ".control", "run", f"wrdata states.txt {' '.join(probes)}", ".endc", ".end", ""]
    ngspice.run("\n".join(lines), folder, "states")
    t, waves_ = read(folder / "states.txt", len(probes))
    ok_t = sum(division(t, waves_[2 * k], waves_[2 * k + 1], vdd, 3e-9, vdd / 2)[:2] == (2, 2) for k in range(8))
    ok_d = sum(division(t, waves_[16 + 2 * k], waves_[17 + 2 * k], vdd, 3e-9, vdd / 2)[:2] == (3, 3)
               and division(t, waves_[16 + 2 * k], waves_[48 + k], vdd, 3e-9, vdd / 2)[:2] == (3, 3)
               for k in range(16))
    return {"states_tspc_ok": ok_t, "states_div3_ok": ok_d}


def tag(f):
    return f"{f / 1e9:.1f}".replace(".", "p")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    global USE_BIAS
    USE_BIAS = "--bias" in argv
    corner = corner_of(argv)
    folder = run_folder(corner)
    seed = next((int(a.split("=", 1)[1]) for a in argv if a.startswith("--seed=")), None)
    header = corners.header(corner, seed) if seed else ngspice.header_text(corner)
    cells = cells_text()
    vdd = corner.vdd
    print(f"bias_real = {int(bias_lines(cells)[1])}")
    results = {}
    vcm, vamp = TANK.get(corner.stand_in, TANK_OTHER)
    print(f"tank_cm_v = {vcm}")
    print(f"tank_amp_v = {vamp}")
    main_run = run_point(folder, header, cells, "main", vdd, vcm, vamp, tstop=T_MAIN, full=True)
    results.update((k, v) for k, v in main_run.items() if k != "ok")
    results["ok_f2p4"] = main_run["ok"]
    if "--quick" not in argv:
        fails = 1 - main_run["ok"]
        for f in FREQS:
            # at least six fb periods in the window
            r = run_point(folder, header, cells, f"f{tag(f)}", vdd, vcm, vamp, fin=f,
                          tstop=max(T_SWEEP, T_FROM + 6 * RATIO / f))
            results[f"ok_f{tag(f)}"] = r["ok"]
            fails += 1 - r["ok"]
        for cm, amp in ((vcm, 0.25), (vcm, 0.6)) + EDGES:
            r = run_point(folder, header, cells, f"cm{cm:g}_a{amp:g}", vdd, cm, amp)
            results[f"ok_cm{cm:g}_a{amp:g}".replace(".", "p")] = r["ok"]
            fails += 1 - r["ok"]
        for ib in IBIAS:
            r = run_point(folder, header, cells, f"ib{ib * 1e6:.0f}", vdd, vcm, vamp, ibias=ib)
            results[f"ok_ib{ib * 1e6:.0f}u"] = r["ok"]
            fails += 1 - r["ok"]
        # The range: from 2.40 GHz outwards while every point divides.
        lo = hi = F_NOM
        for f in sorted([f for f in FREQS if f < F_NOM], reverse=True):
            if not results[f"ok_f{tag(f)}"]:
                break
            lo = f
        for f in sorted(f for f in FREQS if f > F_NOM):
            if not results[f"ok_f{tag(f)}"]:
                break
            hi = f
        if main_run["ok"]:
            results["range_lo_ghz"], results["range_hi_ghz"] = lo / 1e9, hi / 1e9
        results["sweep_fails"] = fails
        results.update(run_clk50(folder, header, cells, vdd))
        results.update(run_states(folder, header, cells, vdd))
    for key, value in results.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:  # a bench that can't make its figures voids the run
        print(f"Error: divbench: {type(error).__name__}: {error}")
        sys.exit(1)
