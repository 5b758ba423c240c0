"""Development bench of the bias block: `python3 -m athalf.biasbench [corner ...] [--folder DIR]`.

Runs benches/bias.sp (see its comments) with the corner's models and blocks/bias.spice at
each corner named (all three when none is; --seed N draws mismatch sample N; --block FILE
puts another netlist of the subckt bias in its place, such as the extraction that
`signoff extract signoff/athalf_dcc.toml bias` writes to build/extracted/bias.spice), and
prints `name_corner = value` lines:

- ib_<port>_ua: each port's current with its diode load, at the end of the run (6 us);
- supply_ua: the block's own supply current (the loads are on their own pins);
- startup_us: when the last of the six currents came within 10% of its final value and
  stayed there, the supply ramping 0 to vdd in 1 us with en tied to vdd;
- ib_<port>_06_ua, ib_<port>_12_ua, rout_<port>_mohm: each port held at 0.6 V and 1.2 V;
- off_<port>_na, off_supply_na: with en at 0 V, at the end of the run (an upper bound of the
  static leak: the nearly idle diode loads still charge their ports slowly);
- enable_us: from en rising (at 3 us, vdd up) to the last current within 10% of final;
- startup_su_v: the start-up detector node at the end (near 0: start-up off);
- with --ramps, startup_us_ramp_<rise> and ib_vco_ua_ramp_<rise>: copy x1 again with supply
  rise times of 10 ns, 100 ns, 10 us and 50 us (runs of 60 us).

Exits non-zero, with a line starting `Error`, when a run fails or a check misses:
start-up or enable not within 10%, a final current more than 30% from nominal, or a shutdown
current of 10 nA or more.
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import corners
from .ngspice import NgspiceError, read_wrdata, run

PORTS = ["cp", "vco", "cml", "dcc", "cmp", "det"]
NOMINAL = {"cp": 20e-6, "vco": 100e-6, "cml": 20e-6, "dcc": 20e-6, "cmp": 20e-6, "det": 20e-6}
DECK = corners.ROOT / "benches" / "bias.sp"
BLOCK = corners.ROOT / "blocks" / "bias.spice"
T_ENABLE = 3e-6
T_STEP = 4e-6           # x2 steps its ports from 0.6 V to 1.2 V
SETTLE = 0.10          # within 10% of final
SPREAD = 0.30          # a final current within 30% of nominal
OFF_LIMIT = 10e-9
HOLD_SHARE = 0.10      # settled over at least the last 10% of the window, else not settled
COLUMNS = 32           # the vectors that benches/bias.sp writes to bias.dat


class BenchError(RuntimeError):
    pass


RAMPS = ["10n", "100n", "10u", "50u"]     # the --ramps check: supply rise times


def block_text(path=BLOCK):
    """The netlist at PATH, which must define the subckt bias; else BenchError."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    text = path.read_text()
    if not re.search(r"^\.subckt\s+bias\s", text, re.M | re.I):
        raise BenchError(f"{path} defines no subckt bias")
    return text


def deck(corner, ramp=None, seed=None, block=BLOCK):
    """The bench deck at CORNER with the bias netlist at BLOCK; RAMP replaces the 1 us supply
    rise (and runs 60 us)."""
    text = block_text(block)
    title, _, body = DECK.read_text().partition("\n")
    if ramp:
        for old, new in (("pwl(0 0 1u {vdd})", f"pwl(0 0 {ramp} {{vdd}})"),
                         ("tran 2n 6u 0 2n", "tran 10n 60u 0 10n")):
            if old not in body:
                raise BenchError(f"benches/bias.sp holds no '{old}' to replace")
            body = body.replace(old, new)
    return "\n".join([title, corners.header(corner, seed), text, body])


def ramps(corner, folder, seed=None, block=BLOCK):
    """Start-up of copy x1 with each supply rise time of RAMPS: figures and errors."""
    fig, errors = {}, []
    for ramp in RAMPS:
        work = Path(folder) / corner / f"ramp_{ramp}"
        run(deck(corner, ramp, seed, block), work, "bias")
        t, cols = read_wrdata(work / "bias.dat", COLUMNS)
        more, errs = ramp_figures(t, cols, ramp)
        fig.update(more)
        errors += errs
    return fig, errors


def _data(t, cols, least):
    """T and the columns of bias.dat as float arrays: LEAST columns or more, each as long as T,
    all finite; else ValueError."""
    t = np.asarray(t, dtype=float)
    cols = [np.asarray(c, dtype=float) for c in cols]
    if t.ndim != 1 or t.size < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("the time of a run must be one-dimensional and rise strictly")
    if len(cols) < least or any(c.shape != t.shape for c in cols):
        raise ValueError(f"the run holds {len(cols)} columns, not {least} of its time's length")
    if not all(np.all(np.isfinite(c)) for c in cols) or not np.all(np.isfinite(t)):
        raise ValueError("the run's data hold a NaN or an infinity")
    return t, cols


def ramp_figures(t, cols, ramp):
    """Start-up time and ib_vco of copy x1 in one supply-ramp run: figures and errors."""
    t, cols = _data(t, cols, COLUMNS)
    fig, errors, times = {}, [], []
    for port, i in zip(PORTS, cols[:6]):
        i = -i
        ts = settle_time(t, i)
        if ts is None or abs(i[-1] - NOMINAL[port]) > SPREAD * NOMINAL[port]:
            errors.append(f"ib_{port} did not start with a {ramp}s supply ramp")
        else:
            times.append(ts)
    if len(times) == len(PORTS):
        fig[f"startup_us_ramp_{ramp}"] = max(times) * 1e6
        fig[f"ib_vco_ua_ramp_{ramp}"] = -cols[1][-1] * 1e6
    return fig, errors


def settle_time(t, i, start=0.0):
    """Time after START from which |i - final| stays within SETTLE of |final|; None if never.

    Final is the last sample. "Never" includes a current that comes within the band only in
    the last HOLD_SHARE of the window from START to the end (still moving at the end of the
    run: it has not been seen to stay) and a START after the record. Raises ValueError on
    arrays of unequal length, fewer than two points, a NaN, or a final value of zero (no band).
    """
    t, (i,) = _data(t, [i], 1)
    final = i[-1]
    if final == 0:
        raise ValueError("the final current is zero: there is no band to settle into")
    if not np.any(t >= start):
        return None
    off = np.abs(i - final) > SETTLE * abs(final)
    off &= t >= start
    if not np.any(off):
        return float(t[t >= start][0])
    last = int(np.nonzero(off)[0][-1])
    if last + 1 >= len(t):
        return None
    settled = float(t[last + 1])
    begin = max(start, float(t[0]))
    if t[-1] - settled < HOLD_SHARE * (t[-1] - begin):
        return None
    return settled


def measure(corner, folder, seed=None, block=BLOCK):
    work = Path(folder) / corner
    run(deck(corner, None, seed, block), work, "bias")
    t, cols = read_wrdata(work / "bias.dat", COLUMNS)
    return figures(t, cols, corners.CORNERS[corner].vdd)


def figures(t, cols, vdd):
    """Figures and errors of one run of benches/bias.sp: T and its COLUMNS vectors (x1..x4
    each six port currents and a supply current, then v(a1cp) v(a1vco) v(x1.su) v(sup)).

    Raises ValueError on garbled data: a column missing or of another length, a NaN, or a
    record that ends before the 1.2 V step of x2 has settled.
    """
    t, cols = _data(t, cols, COLUMNS)
    if t[-1] < T_STEP + 0.5e-6 or t[0] > 0:
        raise ValueError(f"the run spans {t[0]:.3g} to {t[-1]:.3g} s, not 0 to past {T_STEP + 0.5e-6:.3g} s")
    groups = [cols[7 * k:7 * k + 7] for k in range(4)]
    su = cols[30]
    fig, errors = {}, []
    # x1: start-up with loads
    times = []
    for port, i in zip(PORTS, groups[0][:6]):
        i = -i
        fig[f"ib_{port}_ua"] = i[-1] * 1e6
        if abs(i[-1] - NOMINAL[port]) > SPREAD * NOMINAL[port]:
            errors.append(f"ib_{port} is {i[-1] * 1e6:.2f} uA, more than 30% from nominal")
        ts = settle_time(t, i)
        if ts is None:
            errors.append(f"ib_{port} did not settle within 10% at start-up")
        else:
            times.append(ts)
    fig["supply_ua"] = groups[0][6][-1] * 1e6
    fig["power_uw"] = groups[0][6][-1] * vdd * 1e6
    if times and len(times) == len(PORTS):
        fig["startup_us"] = max(times) * 1e6
    fig["startup_su_v"] = su[-1]
    # x2: ports held at 0.6 V, then at 1.2 V from T_STEP (one copy, so mismatch cancels)
    for port, i in zip(PORTS, groups[1][:6]):
        a, b = float(np.interp(T_STEP - 0.05e-6, t, i)), float(i[-1])
        fig[f"ib_{port}_06_ua"] = a * 1e6
        fig[f"ib_{port}_12_ua"] = b * 1e6
        if b <= a:
            errors.append(f"ib_{port}: current at 1.2 V is not above that at 0.6 V")
        else:
            fig[f"rout_{port}_mohm"] = 0.6 / (b - a) / 1e6
    fig["supply_06_ua"] = float(np.interp(T_STEP - 0.05e-6, t, groups[1][6])) * 1e6
    # x3: shut down
    # at the end of the run: the diode loads, carrying almost nothing, still charge their
    # ports slowly, so the figure is an upper bound of the static leak
    for port, i in zip(PORTS, groups[2][:6]):
        leak = abs(float(i[-1]))
        fig[f"off_{port}_na"] = leak * 1e9
        if leak >= OFF_LIMIT:
            errors.append(f"ib_{port} with en low is {leak * 1e9:.2f} nA, not under 10 nA")
    fig["off_supply_na"] = abs(float(groups[2][6][-1])) * 1e9
    # x4: enable after the supply is up
    times = []
    for port, i in zip(PORTS, groups[3][:6]):
        i = -i
        before = abs(float(np.interp(T_ENABLE, t, i)))
        if before >= OFF_LIMIT:
            errors.append(f"ib_{port} flows before en rises ({before * 1e9:.2f} nA)")
        ts = settle_time(t, i, T_ENABLE)
        if ts is None or abs(i[-1] - NOMINAL[port]) > SPREAD * NOMINAL[port]:
            errors.append(f"ib_{port} did not settle after en rose")
        else:
            times.append(ts - T_ENABLE)
    if times and len(times) == len(PORTS):
        fig["enable_us"] = max(times) * 1e6
    return fig, errors


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m athalf.biasbench", description=__doc__.split("\n")[0])
    parser.add_argument("corner", nargs="*", help=f"any of {', '.join(corners.CORNERS)}; all when none")
    parser.add_argument("--folder", default=str(corners.ROOT / "build" / "dev" / "bias"))
    parser.add_argument("--seed", type=int, help="a mismatch sample (1 or more) of the kit's _mm models")
    parser.add_argument("--block", default=str(BLOCK),
                        help="the bias netlist to run (default blocks/bias.spice)")
    parser.add_argument("--ramps", action="store_true",
                        help=f"also start up with supply rise times of {', '.join(RAMPS)}s (60 us runs)")
    args = parser.parse_args(argv)
    unknown = [c for c in args.corner if c not in corners.CORNERS]
    if unknown:
        print(f"Error: unknown corner {', '.join(unknown)}; known: {', '.join(corners.CORNERS)}")
        return 2
    status = 0
    for corner in args.corner or list(corners.CORNERS):
        try:
            fig, errors = measure(corner, args.folder, args.seed, args.block)
            if args.ramps:
                more, errs = ramps(corner, args.folder, args.seed, args.block)
                fig.update(more)
                errors += errs
        except (NgspiceError, BenchError, ValueError) as error:
            print(f"Error: bias bench at {corner}: {error}")
            status = 1
            continue
        for name, value in fig.items():
            print(f"{name}_{corner} = {value:.4g}")
        for error in errors:
            print(f"Error: bias bench at {corner}: {error}")
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
