"""The sizing-table measurements (athalf/tables.py) on synthetic signals with known answers.

No ngspice: every waveform and operating-point sweep here is built in numpy so that the
answer is known exactly (or to one sample step).
"""
import math

import numpy as np
import pytest

from athalf import tables
from athalf.ngspice import NgspiceError

# A measurement that cannot answer raises one of these; it never returns a zero.
FAILS = (NgspiceError, ValueError)        # waves.WaveError is a ValueError
VDD = 1.8


# ---------------------------------------------------------------- gm/ID

VGS = np.linspace(0.0, 1.8, 901)          # the sweep's 2 mV grid


def sweep(gmid, sign=+1):
    """An operating-point sweep whose gm/ID is GMID (an array over VGS) and whose other
    quantities are linear in VGS, so that linear interpolation at a row is exact.

    ID = 1 uA (10 VGS) (0 at VGS 0, a point the filter must drop), Vdsat = 0.1 + 0.5 VGS,
    fT = (2 + 20 VGS) GHz, gm/gds = 100 - 40 VGS. SIGN -1 gives a pfet's signs.
    """
    idd = 1e-6 * 10 * VGS
    gm = gmid * idd
    ft = 1e9 * (2 + 20 * VGS)
    gain = 100 - 40 * VGS
    with np.errstate(divide="ignore", invalid="ignore"):
        cgg = np.where(gm > 0, gm / (2 * math.pi * ft), 1e-15)
        gds = np.where(gm > 0, gm / gain, 1e-12)
    vdsat = 0.1 + 0.5 * VGS
    return sign * VGS, gm, sign * idd, gds, cgg, sign * vdsat


def expected(v):
    return {"jd": 10 * v / tables.GMID_WIDTH, "vgs": v, "vdsat": 0.1 + 0.5 * v,
            "ft": 2 + 20 * v, "gain": 100 - 40 * v}


# gm/ID: rises to a peak of 22 /V at VGS 0.5, then falls linearly, 28 - 12 VGS, to 6.4 at 1.8 V
PEAKED = np.where(VGS < 0.5, 44 * VGS, 28 - 12 * VGS)


@pytest.mark.parametrize("sign", [+1, -1])
def test_gmid_points_at_known_rows(sign):
    out, peak = tables.gmid_points(*sweep(PEAKED, sign), [10, 15])
    assert peak == pytest.approx(22, rel=1e-6)
    for row, v in ((10, 1.5), (15, 13 / 12)):     # 28 - 12 VGS = row; 13/12 is off the grid
        for key, value in expected(v).items():
            assert out[row][key] == pytest.approx(value, rel=1e-6), (row, key)


def test_gmid_current_density_is_per_um_of_width():
    # at gm/ID 10: ID = 15 uA in W = 2 um, 7.5 uA/um (not 15, not 3.75)
    out, _ = tables.gmid_points(*sweep(PEAKED), [10])
    assert tables.GMID_WIDTH == 2.0
    assert out[10]["jd"] == pytest.approx(7.5, rel=1e-6)


def test_gmid_rows_off_the_strong_inversion_side_are_none():
    # 25 is above the peak; 5 is crossed on the rising (weak-inversion) side only
    out, _ = tables.gmid_points(*sweep(PEAKED), [5, 10, 25])
    assert out[5] is None and out[25] is None
    assert out[10] is not None


def test_gmid_takes_the_crossing_at_the_highest_vgs():
    # a hump like pfet_01v8's: peak 22 at 0.3 V, dip to 14 at 0.6 V, hump 17 at 0.7 V,
    # then down to 4 at 1.8 V; row 16 is crossed falling at 0.525 V and at 0.74 V
    gmid = np.interp(VGS, [0, 0.3, 0.6, 0.7, 0.9, 1.8], [2, 22, 14, 17, 12, 4])
    out, peak = tables.gmid_points(*sweep(gmid), [16, 20])
    assert peak == pytest.approx(22, rel=1e-6)
    assert out[16]["vgs"] == pytest.approx(0.74, rel=1e-6)
    assert out[20]["vgs"] == pytest.approx(0.3 + 2 / 8 * 0.3, rel=1e-6)   # crossed once


@pytest.mark.parametrize("garble", ["empty", "nan", "short_column", "flat", "reversed"])
def test_gmid_points_refuses_a_garbled_sweep(garble):
    data = list(sweep(PEAKED))
    if garble == "empty":
        data = [np.array([]) for _ in data]
    elif garble == "nan":
        data[1] = data[1].copy()
        data[1][600] = np.nan
    elif garble == "short_column":
        data[3] = data[3][:-1]
    elif garble == "flat":                 # no gm at all: no row is reached
        data[1] = np.zeros_like(data[1])
    elif garble == "reversed":             # VGS not in sweep order
        data = [x[::-1] for x in data]
    with pytest.raises(FAILS):
        tables.gmid_points(*data, [10, 15])


# ---------------------------------------------------------------- inverter delay

def pwl(t, times, levels):
    """A piecewise-linear waveform through (times, levels) on the grid T."""
    return np.interp(t, times, levels)


def stage(t, first, second, start_high, edge=40e-12, *more):
    """A signal with 50% crossings at FIRST, SECOND and MORE (linear EDGE-long edges)."""
    a, b = (VDD, 0.0) if start_high else (0.0, VDD)
    times, levels = [0.0], [a]
    for k, at in enumerate((first, second) + more):
        old, new = (a, b) if k % 2 == 0 else (b, a)
        times += [at - edge / 2, at + edge / 2]
        levels += [old, new]
    times.append(t[-1])
    levels.append(levels[-1])
    return pwl(t, times, levels)


T_INV = np.linspace(0, 25e-9, 25001)       # 1 ps grid


@pytest.mark.parametrize("hl, lh", [(30e-12, 55e-12), (55e-12, 30e-12)])
def test_delay_pair_gives_each_edge_its_own_delay(hl, lh):
    # input rises at 1 ns and falls at 13 ns; the inverting output falls HL later, rises LH later
    a = stage(T_INV, 1e-9, 13e-9, start_high=False)
    y = stage(T_INV, 1e-9 + hl, 13e-9 + lh, start_high=True)
    got = tables.delay_pair(T_INV, a, y, VDD / 2)
    assert got == pytest.approx([hl, lh], rel=1e-3)


def test_delay_pair_with_the_input_falling_first():
    # as in inverter_deck: the driver's output falls first (1 ns) and rises at 13 ns
    a = stage(T_INV, 1e-9, 13e-9, start_high=True)
    y = stage(T_INV, 1e-9 + 45e-12, 13e-9 + 25e-12, start_high=False)
    hl, lh = tables.delay_pair(T_INV, a, y, VDD / 2)
    assert hl == pytest.approx(25e-12, rel=1e-3)     # input rise (13 ns) to output fall
    assert lh == pytest.approx(45e-12, rel=1e-3)     # input fall (1 ns) to output rise


def test_delay_pair_refuses_a_non_inverting_stage():
    # a buffer over two periods: each output fall comes only after the input has fallen
    # again (12 ns late); that is no tpHL, and no tpLH either
    t = np.linspace(0, 50e-9, 50001)
    a = stage(t, 1e-9, 13e-9, False, 40e-12, 25e-9, 37e-9)
    y = stage(t, 1.04e-9, 13.04e-9, False, 40e-12, 25.04e-9, 37.04e-9)
    with pytest.raises(FAILS):
        tables.delay_pair(t, a, y, VDD / 2)


def test_delay_pair_over_two_periods_uses_the_first_edges():
    t = np.linspace(0, 50e-9, 50001)
    a = stage(t, 1e-9, 13e-9, False, 40e-12, 25e-9, 37e-9)
    y = stage(t, 1.03e-9, 13.05e-9, True, 40e-12, 25.07e-9, 37.09e-9)
    assert tables.delay_pair(t, a, y, VDD / 2) == pytest.approx([30e-12, 50e-12], rel=1e-3)


@pytest.mark.parametrize("garble", ["flat_output", "flat_input", "nan", "empty", "early_output"])
def test_delay_pair_refuses_a_garbled_input(garble):
    a = stage(T_INV, 1e-9, 13e-9, start_high=False)
    y = stage(T_INV, 1e-9 + 40e-12, 13e-9 + 40e-12, start_high=True)
    t = T_INV
    if garble == "flat_output":
        y = np.full_like(y, VDD)
    elif garble == "flat_input":
        a = np.zeros_like(a)
    elif garble == "nan":
        y[5000] = np.nan
    elif garble == "empty":
        t, a, y = np.array([]), np.array([]), np.array([])
    elif garble == "early_output":       # the output switches only before its input does
        y = stage(T_INV, 0.5e-9, 0.7e-9, start_high=True)
    with pytest.raises(FAILS):
        tables.delay_pair(t, a, y, VDD / 2)


# ---------------------------------------------------------------- toggles

def test_toggles_of_a_sine_fall_past_70_and_30_percent():
    f, dt = 1e9, 1e-12
    t = np.arange(0, 5e-9, dt)
    v = VDD / 2 * (1 + np.sin(2 * np.pi * f * t))
    got = tables.toggles(t, v, VDD)
    assert got.size == 10                                   # two a cycle, five cycles
    x = math.asin(0.4) / (2 * math.pi * f)                  # sin = 0.4: 70% of vdd
    want = np.sort(np.concatenate([np.arange(5) / f + x, np.arange(5) / f + 0.5 / f + x]))
    assert np.all(got - want >= 0) and np.all(got - want <= dt)


def test_toggles_start_from_the_first_level_and_alternate():
    t = np.linspace(0, 4, 401)
    v = pwl(t, [0, 1, 2, 3, 4], [VDD, VDD, 0, 0, VDD])      # high, falls, rises again
    got = tables.toggles(t, v, VDD)
    assert got == pytest.approx([1.7, 3.7], abs=0.011)     # past 30% falling, past 70% rising


def test_toggles_ignore_a_swing_inside_the_hysteresis():
    t = np.linspace(0, 10, 1001)
    small = VDD * (0.5 + 0.15 * np.sin(2 * np.pi * t))      # 35% to 65%
    assert tables.toggles(t, small, VDD).size == 0
    # a rise to 75%, a dip to 65% (not below 30%), a rise to 90%: one toggle only
    ripple = pwl(t, [0, 2, 4, 6, 10], [0, 0.75 * VDD, 0.65 * VDD, 0.9 * VDD, 0.9 * VDD])
    assert tables.toggles(t, ripple, VDD).size == 1


@pytest.mark.parametrize("garble", ["empty", "nan", "mismatch", "vdd"])
def test_toggles_refuse_a_garbled_input(garble):
    t = np.linspace(0, 10, 1001)
    v = VDD * (0.5 + 0.5 * np.sin(2 * np.pi * t))
    vdd = VDD
    if garble == "empty":
        t, v = np.array([]), np.array([])
    elif garble == "nan":
        v[300] = np.nan
    elif garble == "mismatch":
        v = v[:-5]
    elif garble == "vdd":
        vdd = 0.0
    with pytest.raises(FAILS):
        tables.toggles(t, v, vdd)


# ---------------------------------------------------------------- TSPC divide-by-2

DT = 1e-12
T_END = tables.T_HOLD + tables.T_SWEEP
T0 = 30e-12            # the clock buffers' delay: clock rise k is at T0 + time of phase k


def phase(t):
    """tables.tspc_phase() in numpy: cycles of the clock at time t."""
    a = tables.STEP * tables.F_HOLD
    return (tables.F_HOLD * np.minimum(t, tables.T_HOLD)
            - np.log(np.maximum(1 - a * np.maximum(t - tables.T_HOLD, 0), 0.01)) / tables.STEP)


def rise_time(k):
    """The inverse of phase(): when the clock's cycle k starts (before T0)."""
    k = np.asarray(k, dtype=float)
    n_hold = tables.F_HOLD * tables.T_HOLD
    swept = tables.T_HOLD + (1 - np.exp(-tables.STEP * (k - n_hold))) / (tables.STEP * tables.F_HOLD)
    return np.where(k <= n_hold, k / tables.F_HOLD, swept)


def tspc_signals(t_end=T_END, d_rise=60e-12, d_fall=60e-12, q_stops=None, clk_weak=None,
                 clk_stops=None, extra=None, falling_edge=False, edge=16e-12):
    """A clock on the sweep and a divide-by-2 output.

    The output toggles D_RISE (going up) or D_FALL (going down) after each clock rise (after
    each clock fall with FALLING_EDGE); from clock rise Q_STOPS on it no longer toggles. From
    rise CLK_WEAK on the clock swings only 40% to 60% of vdd; from rise CLK_STOPS on it stays
    high. After rise EXTRA the output makes one extra pulse (two more toggles) 300 ps after
    its toggle. Returns t, clk, q and the clock's rise times (50%).
    """
    t = np.arange(0, t_end, DT)
    p = phase(t - T0)
    clk = VDD * np.clip(0.5 + 2 * np.sin(2 * np.pi * p), 0, 1)
    n = int(np.floor(phase(np.array([t_end - T0]))[0]))
    k = np.arange(n + 1)
    rises = rise_time(k) + T0
    if clk_weak is not None:
        weak = t >= rises[clk_weak] - 0.25 / tables.F_END
        clk[weak] = VDD * (0.5 + 0.1 * np.sin(2 * np.pi * p[weak]))
    if clk_stops is not None:       # a quarter period at F_END after the rise: fully high
        clk[t >= rises[clk_stops] + 0.25 / tables.F_END] = VDD
    moments = rises if not falling_edge else rise_time(k + 0.5) + T0
    times, levels, level = [0.0], [0.0], 0.0
    for j, m in enumerate(moments):
        if q_stops is not None and j >= q_stops:
            break
        if clk_stops is not None and j > clk_stops:
            break
        new = VDD - level
        at = m + (d_rise if new > level else d_fall)
        times += [at - edge / 2, at + edge / 2]
        levels += [level, new]
        level = new
        if j == extra:
            times += [at + 300e-12 - edge / 2, at + 300e-12 + edge / 2,
                      at + 400e-12 - edge / 2, at + 400e-12 + edge / 2]
            levels += [level, VDD - level, VDD - level, level]
    times.append(t[-1] + 1.0)
    levels.append(level)
    q = np.interp(t, times, levels)
    return t, clk, q, rises


def hold_rises(rises):
    return rises[(rises > 1e-9) & (rises < tables.T_HOLD - 0.5e-9)]


def test_tspc_phase_expression_matches_the_sweep_law():
    # the test's phase() must be the deck's: evaluate the deck's expression at a few times
    expr = tables.tspc_phase()
    for tt in (0.5e-9, 3e-9, 10e-9, 30e-9, T_END):
        value = eval(expr.replace("min(", "min_(").replace("max(", "max_(").replace("ln(", "log_(")
                     .replace("time", repr(tt)),
                     {"min_": min, "max_": max, "log_": math.log})
        assert value == pytest.approx(phase(np.array([tt]))[0], rel=1e-5)
    # and the sweep ends at F_END: 2% more a cycle, f = F_HOLD / (1 - STEP F_HOLD (t - T_HOLD))
    f_end = tables.F_HOLD / (1 - tables.STEP * tables.F_HOLD * tables.T_SWEEP)
    assert f_end == pytest.approx(tables.F_END, rel=1e-9)


def test_tspc_delay_and_a_known_fmax():
    t, clk, q, rises = tspc_signals(q_stops=60)
    delay, fmax = tables.tspc_measure(t, clk, q, VDD)
    assert delay == pytest.approx(60e-12, abs=0.5e-12)
    # the last good cycle is the one from rise 59 to rise 60; the cycle from 60 has no toggle
    assert fmax == pytest.approx(1 / (rises[60] - rises[59]), rel=1e-3)
    assert 2e9 < fmax < tables.F_END


def test_tspc_delay_averages_rising_and_falling_output_edges():
    t, clk, q, rises = tspc_signals(d_rise=40e-12, d_fall=100e-12)
    delay, _ = tables.tspc_measure(t, clk, q, VDD)
    hold = hold_rises(rises)
    # the output toggles at every rise from rise 0 on, rising at even rises, falling at odd
    index = np.searchsorted(rises, hold)
    want = np.mean(np.where(index % 2 == 0, 40e-12, 100e-12))
    assert 40e-12 < want < 100e-12
    assert delay == pytest.approx(want, abs=0.5e-12)


def test_tspc_that_divides_to_the_end_is_infinite():
    t, clk, q, _ = tspc_signals()
    _, fmax = tables.tspc_measure(t, clk, q, VDD)
    assert math.isinf(fmax)


def test_tspc_that_fails_in_the_hold_window_is_zero():
    # an extra output pulse in the cycle from rise 3 (2.5 ns, inside the hold): "fails"
    t, clk, q, _ = tspc_signals(extra=3)
    delay, fmax = tables.tspc_measure(t, clk, q, VDD)
    assert fmax == 0.0
    assert delay == pytest.approx(60e-12, abs=0.5e-12)


def test_tspc_with_an_extra_output_pulse_in_the_sweep():
    t, clk, q, rises = tspc_signals(extra=30)
    _, fmax = tables.tspc_measure(t, clk, q, VDD)
    assert fmax == pytest.approx(1 / (rises[30] - rises[29]), rel=1e-3)


def test_tspc_whose_output_stops_in_the_hold_window_fails():
    # from rise 3 on the output no longer follows its clock at 1.2 GHz: no delay to read
    t, clk, q, _ = tspc_signals(q_stops=3)
    with pytest.raises(FAILS):
        tables.tspc_measure(t, clk, q, VDD)


@pytest.mark.parametrize("weak, stops", [(40, 70), (70, 40)])
def test_tspc_fmax_is_set_by_the_first_failure(weak, stops):
    # the clock losing its swing and the output ceasing to divide, in both orders
    t, clk, q, rises = tspc_signals(q_stops=stops, clk_weak=weak)
    first = min(weak, stops)
    _, fmax = tables.tspc_measure(t, clk, q, VDD)
    assert fmax == pytest.approx(1 / (rises[first] - rises[first - 1]), rel=1e-3)


def test_tspc_whose_clock_stops_is_not_infinite():
    # the clock sticks high from rise 50 on (and the output with it): the sweep has not
    # been passed, so fmax is that of the last whole cycle, not "> F_END"
    t, clk, q, rises = tspc_signals(clk_stops=50)
    _, fmax = tables.tspc_measure(t, clk, q, VDD)
    assert not math.isinf(fmax)
    assert fmax == pytest.approx(1 / (rises[50] - rises[49]), rel=1e-3)


def test_tspc_on_a_record_that_ends_before_the_sweep_does_fails():
    t, clk, q, _ = tspc_signals(t_end=20e-9)
    with pytest.raises(FAILS):
        tables.tspc_measure(t, clk, q, VDD)


def test_tspc_on_the_falling_clock_edge_fails():
    # a flip-flop that toggles on the wrong clock edge answers half a period late
    t, clk, q, _ = tspc_signals(falling_edge=True)
    with pytest.raises(FAILS):
        tables.tspc_measure(t, clk, q, VDD)


@pytest.mark.parametrize("garble", ["flat_clock", "flat_output", "nan", "empty", "short"])
def test_tspc_measure_refuses_a_garbled_input(garble):
    t, clk, q, _ = tspc_signals()
    if garble == "flat_clock":
        clk = np.zeros_like(clk)
    elif garble == "flat_output":
        q = np.zeros_like(q)
    elif garble == "nan":
        q[20000] = np.nan
    elif garble == "empty":
        t, clk, q = np.array([]), np.array([]), np.array([])
    elif garble == "short":                      # too few clock edges
        t, clk, q = t[:3000], clk[:3000], q[:3000]
    with pytest.raises(FAILS):
        tables.tspc_measure(t, clk, q, VDD)
