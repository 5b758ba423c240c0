"""The type-II, third-order charge-pump loop: sizing and linear figures.

Open-loop gain from reference phase to divided output phase:

    L(s) = Icp/(2 pi) * Z(s) * 2 pi Kvco / (s N) = Icp Kvco Z(s) / (s N)

with Icp in A, Kvco in Hz/V, N the divider, and Z(s) the loop filter: R in
series with C1, all in parallel with C2,

    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2))).

Its zero is wz = 1/(R C1) and its second pole wp = (C1 + C2)/(R C1 C2).
`size` puts the zero at fc/zero_ratio, the pole at fc*pole_ratio, and makes
|L(j 2 pi fc)| exactly 1; the phase margin is then atan(zero_ratio) -
atan(1/pole_ratio), 61.93 deg for 4 and 4 (`phase_margin` computes it from
L, it does not assume it).

Command: `python3 -m athalf.loopmodel --icp 100e-6 --kvco 150e6 --n 12 --fc 4.5e6`
prints R, C1, C2, fc, pm and f3db as `name = value` lines; `--f3db 4.5e6` in
place of `--fc` sizes for a closed-loop -3 dB bandwidth instead (for 4 and 4
ratios f3db is 1.54 fc).
"""
import argparse
import math
import sys

import numpy as np
from scipy import optimize, signal


class LoopError(ValueError):
    pass


def _positive(**values):
    for name, value in values.items():
        try:
            ok = math.isfinite(value) and value > 0
        except TypeError:
            ok = False
        if not ok:
            raise LoopError(f"{name} must be a positive finite number, not {value!r}")


def size(icp, kvco_hz_per_v, n, f_c, zero_ratio=4.0, pole_ratio=4.0):
    """R (ohm), C1 and C2 (F) that put the zero at f_c/zero_ratio, the second pole
    at f_c*pole_ratio and the unity-gain frequency exactly at f_c."""
    _positive(icp=icp, kvco_hz_per_v=kvco_hz_per_v, n=n, f_c=f_c, zero_ratio=zero_ratio,
              pole_ratio=pole_ratio)
    if zero_ratio * pole_ratio <= 1:
        raise LoopError("the zero must lie below the second pole")
    wc = 2 * math.pi * f_c
    wz = wc / zero_ratio
    wp = wc * pole_ratio
    # |L(j wc)| = Icp Kvco / (N wc^2 Ct) * |1 + j wc/wz| / |1 + j wc/wp| = 1
    ct = icp * kvco_hz_per_v / (n * wc ** 2) * math.hypot(1, wc / wz) / math.hypot(1, wc / wp)
    # wz = 1/(R C1), wp = Ct/(R C1 C2)  ->  wp/wz = Ct/C2
    c2 = ct * wz / wp
    c1 = ct - c2
    r = 1 / (wz * c1)
    return r, c1, c2


def size_for_bandwidth(icp, kvco_hz_per_v, n, f_3db, zero_ratio=4.0, pole_ratio=4.0):
    """As `size`, but with the unity-gain frequency chosen so that the closed-loop
    -3 dB bandwidth is f_3db; returns R, C1, C2 and that unity-gain frequency."""
    _positive(f_3db=f_3db)
    # the loop's shape is fixed by the two ratios, so f3db/fc does not depend on scale
    r, c1, c2 = size(icp, kvco_hz_per_v, n, f_3db, zero_ratio, pole_ratio)
    fc = f_3db * f_3db / bandwidth_3db(icp, kvco_hz_per_v, n, r, c1, c2)
    return (*size(icp, kvco_hz_per_v, n, fc, zero_ratio, pole_ratio), fc)


def impedance(s, r, c1, c2):
    """Z(s) of the filter at complex frequencies s (rad/s)."""
    _positive(r=r, c1=c1, c2=c2)
    s = np.asarray(s, dtype=complex)
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(f, icp, kvco_hz_per_v, n, r, c1, c2):
    """L(j 2 pi f) at frequencies f (Hz)."""
    _positive(icp=icp, kvco_hz_per_v=kvco_hz_per_v, n=n)
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return icp * kvco_hz_per_v * impedance(s, r, c1, c2) / (s * n)


def unity_gain_frequency(icp, kvco_hz_per_v, n, r, c1, c2):
    """The frequency (Hz) where |L| = 1 (|L| falls monotonically for this loop)."""
    gain = lambda logf: math.log(abs(open_loop(10 ** logf, icp, kvco_hz_per_v, n, r, c1, c2)))
    lo, hi = 0.0, 12.0
    if gain(lo) < 0 or gain(hi) > 0:
        raise LoopError("no unity-gain crossing between 1 Hz and 1 THz")
    return 10 ** optimize.brentq(gain, lo, hi, xtol=1e-12)


def phase_margin(icp, kvco_hz_per_v, n, r, c1, c2):
    """180 deg plus the phase of L at the unity-gain frequency, in degrees."""
    fc = unity_gain_frequency(icp, kvco_hz_per_v, n, r, c1, c2)
    return 180 + math.degrees(np.angle(open_loop(fc, icp, kvco_hz_per_v, n, r, c1, c2)))


def closed_loop(f, icp, kvco_hz_per_v, n, r, c1, c2):
    """Reference-phase to output-phase transfer N L / (1 + L) at f (Hz)."""
    big_l = open_loop(f, icp, kvco_hz_per_v, n, r, c1, c2)
    return n * big_l / (1 + big_l)


def bandwidth_3db(icp, kvco_hz_per_v, n, r, c1, c2):
    """The -3 dB frequency (Hz) of the closed-loop phase transfer, against its DC value N."""
    fc = unity_gain_frequency(icp, kvco_hz_per_v, n, r, c1, c2)
    level = lambda logf: abs(closed_loop(10 ** logf, icp, kvco_hz_per_v, n, r, c1, c2)) / n \
        - 1 / math.sqrt(2)
    # above the peaking the transfer falls monotonically; search up from fc
    grid = np.logspace(math.log10(fc) - 1, math.log10(fc) + 3, 400)
    values = np.array([level(math.log10(f)) for f in grid])
    below = np.nonzero(values < 0)[0]
    if below.size == 0 or below[0] == 0:
        raise LoopError("the closed-loop transfer has no -3 dB point near fc")
    k = below[0]
    return 10 ** optimize.brentq(level, math.log10(grid[k - 1]), math.log10(grid[k]), xtol=1e-12)


def transfer(icp, kvco_hz_per_v, n, r, c1, c2):
    """The closed-loop phase transfer as a scipy TransferFunction (output over reference)."""
    _positive(icp=icp, kvco_hz_per_v=kvco_hz_per_v, n=n, r=r, c1=c1, c2=c2)
    k = icp * kvco_hz_per_v / n
    ct = c1 + c2
    # L(s) = k (1 + s R C1) / (s^2 Ct (1 + s R C1 C2/Ct))
    num_l = [k * r * c1, k]
    den_l = [r * c1 * c2, ct, 0, 0]
    num = np.polymul([n], num_l)
    den = np.polyadd(den_l, num_l)
    return signal.TransferFunction(num / den[0], den / den[0])


def step_response(icp, kvco_hz_per_v, n, r, c1, c2, t_end=None, points=2000):
    """Output phase (rad) for a 1 rad step of reference phase: times (s) and phase."""
    if t_end is None:
        t_end = 20 / unity_gain_frequency(icp, kvco_hz_per_v, n, r, c1, c2)
    _positive(t_end=t_end)
    t = np.linspace(0, t_end, int(points))
    t, y = signal.step(transfer(icp, kvco_hz_per_v, n, r, c1, c2), T=t)
    return t, y


def figures(icp, kvco_hz_per_v, n, fc, zero_ratio=4.0, pole_ratio=4.0):
    r, c1, c2 = size(icp, kvco_hz_per_v, n, fc, zero_ratio, pole_ratio)
    return {"r": r, "c1": c1, "c2": c2,
            "fc": unity_gain_frequency(icp, kvco_hz_per_v, n, r, c1, c2),
            "pm": phase_margin(icp, kvco_hz_per_v, n, r, c1, c2),
            "f3db": bandwidth_3db(icp, kvco_hz_per_v, n, r, c1, c2)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m athalf.loopmodel", description=__doc__.split("\n")[0])
    parser.add_argument("--icp", type=float, required=True, help="pump current, A")
    parser.add_argument("--kvco", type=float, required=True, help="oscillator gain, Hz/V")
    parser.add_argument("--n", type=float, required=True, help="divider")
    aim = parser.add_mutually_exclusive_group(required=True)
    aim.add_argument("--fc", type=float, help="unity-gain frequency, Hz")
    aim.add_argument("--f3db", type=float, help="closed-loop -3 dB bandwidth, Hz (sets fc)")
    parser.add_argument("--zero-ratio", type=float, default=4.0)
    parser.add_argument("--pole-ratio", type=float, default=4.0)
    args = parser.parse_args(argv)
    try:
        fc = args.fc
        if fc is None:
            fc = size_for_bandwidth(args.icp, args.kvco, args.n, args.f3db, args.zero_ratio,
                                    args.pole_ratio)[3]
        found = figures(args.icp, args.kvco, args.n, fc, args.zero_ratio, args.pole_ratio)
    except LoopError as error:
        print(f"Error: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
