"""Short tests of the dcc bench's own measurements (athalf/dccbench.py): signals
with a known answer, a worst picked in both orders, and missing or garbled
inputs that must fail. numpy, and one small ngspice deck for the hold's control lines."""
import math

import numpy as np
import pytest

from athalf import dccbench as db, ngspice, waves

T = db.PERIOD
STEP = T / 200


def square(n_periods, duties, vdd=1.8, edge=10e-12, tail=0.25):
    """A clock with rising edges (mid-level) at k*T and falls at (k + duty_k)*T, linear edges.

    duties is one value, or one value a period. The record ends tail*T after the last rise.
    """
    duties = np.broadcast_to(np.asarray(duties, dtype=float), (n_periods,))
    t = np.arange(0.0, (n_periods - 1 + tail) * T, STEP)
    k = np.clip(np.floor(t / T).astype(int), 0, n_periods - 1)
    phase = t - k * T
    d = duties[k] * T
    up = np.clip((phase + edge / 2) / edge, 0, 1)          # rise centred on k*T
    down = np.clip((d + edge / 2 - phase) / edge, 0, 1)    # fall centred on k*T + d
    before = np.clip((phase - T + edge / 2) / edge, 0, 1)  # next period's rise
    return t, vdd * np.maximum(np.minimum(up, down), before)


def legs(t, duty_in, amp=0.66, cm=1.03):
    """Differential sine whose duty (share of vp above vn) is duty_in."""
    vos = 2 * amp * math.sin(math.pi * (duty_in - 0.5))
    s = amp * np.sin(2 * np.pi * t / T + 0.3)
    return cm + s + vos / 2, cm - s - vos / 2


def write(path, t, *columns):
    np.savetxt(path, np.column_stack([x for c in columns for x in (t, c)]))


# the drive --------------------------------------------------------------------

def test_the_tank_drive_is_the_vco_headers_measured_table():
    # blocks/vco.spice's MEASURED table: corner, band, kvco, amplitude, CM, supply
    lines = (db.ROOT / "blocks" / "vco.spice").read_text().split("\n")
    start = next(k for k, line in enumerate(lines) if line.startswith("* MEASURED"))
    title = next(k for k in range(start, len(lines)) if lines[k].split()[1:3] == ["corner", "band"])
    rows = {}
    for line in lines[title + 1:]:
        words = line.lstrip("*").split()
        if not words or words[0] not in db.TANK:
            break                                    # the table ends at its first other line
        rows[words[0]] = (float(words[3]), float(words[4]))
    assert set(rows) == {"tt", "ss_hot", "ff_cold"}
    for corner, (amp, cm) in rows.items():
        assert db.TANK[corner] == pytest.approx((amp, cm), abs=1e-9), corner


# clock_duty -------------------------------------------------------------------

def test_clock_duty_of_a_known_clock_and_its_complement():
    t, v = square(30, 0.30)
    assert db.clock_duty(t, v, 0.9, 5 * T) == pytest.approx(0.30, abs=2e-3)
    assert db.clock_duty(t, 1.8 - v, 0.9, 5 * T) == pytest.approx(0.70, abs=2e-3)


def test_clock_duty_counts_only_the_window():
    t, v = square(40, [0.3] * 20 + [0.6] * 20)
    assert db.clock_duty(t, v, 0.9, 20.5 * T) == pytest.approx(0.60, abs=2e-3)
    assert db.clock_duty(t, v, 0.9, 0.5 * T) == pytest.approx(0.45, abs=3e-3)


def test_a_clock_stuck_at_a_rail_is_one_or_zero():
    t = np.linspace(0, 20 * T, 2000)
    high = np.full_like(t, 1.8)
    assert db.clock_duty(t, high, 0.9, 5 * T) == 1.0
    assert db.clock_duty(t, 0 * high, 0.9, 5 * T) == 0.0
    # toggling early, then stuck high all through the window
    tc, vc = square(5, 0.5)
    v = np.where(t < 4.5 * T, np.interp(t, tc, vc), 1.8)
    assert db.clock_duty(t, v, 0.9, 6 * T) == 1.0


def test_a_clock_with_one_edge_in_the_window_is_its_time_share():
    t = np.linspace(0, 20 * T, 4001)
    # low until 10 T, then high: one rising edge in a window from 5 T
    step = np.where(t < 10 * T, 0.0, 1.8)
    assert db.clock_duty(t, step, 0.9, 5 * T) == pytest.approx(10 / 15, abs=2e-3)
    assert db.clock_duty(t, 1.8 - step, 0.9, 5 * T) == pytest.approx(5 / 15, abs=2e-3)
    # high with one runt low pulse of 0.3 T: 1 - 0.3 / 15
    runt = np.where((t > 12 * T) & (t < 12.3 * T), 0.0, 1.8)
    assert db.clock_duty(t, runt, 0.9, 5 * T) == pytest.approx(1 - 0.3 / 15, abs=2e-3)


def test_a_signal_near_the_threshold_with_one_edge_still_fails():
    t = np.linspace(0, 20 * T, 4001)
    near = np.where(t < 10 * T, 0.85, 0.95)          # one crossing, parked at the level
    with pytest.raises(waves.WaveError):
        db.clock_duty(t, near, 0.9, 5 * T)


def test_clock_duty_fails_on_a_short_window_nan_or_a_flat_mid_level():
    t = np.linspace(0, 20 * T, 2000)
    with pytest.raises(waves.WaveError):
        db.clock_duty(t, np.full_like(t, 1.8), 0.9, 19.999 * T)   # ten points or fewer
    t2, v = square(20, 0.5)
    v = v.copy()
    v[len(v) // 2] = np.nan
    with pytest.raises(waves.WaveError):
        db.clock_duty(t2, v, 0.9, 2 * T)
    with pytest.raises(waves.WaveError):
        db.clock_duty(t, np.full_like(t, 0.9), 0.9, 2 * T)       # neither high nor low


# label and _unique ------------------------------------------------------------

def test_label_and_unique():
    assert db.label(37.5) == "37p5" and db.label(40.0) == "40"
    t = np.array([0.0, 1.0, 1.0, 2.0])
    v = np.array([5.0, 6.0, 7.0, 8.0])
    tu, vu = db._unique(t, v)
    assert list(tu) == [0.0, 1.0, 2.0] and list(vu) == [5.0, 6.0, 8.0]


# measure ----------------------------------------------------------------------

N_RAW, N_COR = 30, 60


def comparator_input(t, amp=0.25, shift=0.0, cm=1.3):
    """dcc_pair's outputs pp, pn: pn - pp = 2 amp sin(w t) + shift, whose zero crossings
    have the slope 2 amp w sqrt(1 - (shift / (2 amp))^2)."""
    d = 2 * amp * np.sin(2 * np.pi * t / T) + shift
    return cm - d / 2, cm + d / 2


def known_slope(amp=0.25, shift=0.0):
    return 2 * amp * 2 * np.pi / T * math.sqrt(1 - (shift / (2 * amp)) ** 2)


def trim(t, split=50.0, total=400e-6):
    return np.full_like(t, total * split / 100), np.full_like(t, total * (1 - split / 100))


def write_cor(path, t, sp, sn, clk, idd, split=50.0, shift=0.0, hold=None, bias=1.6e-4):
    """A corrected point's file: HOLD the hold switch's current (default 2 pA, an open
    switch), BIAS the bias block's own current."""
    pp, pn = comparator_input(t, shift=shift)
    hold = np.full_like(t, 2e-12) if hold is None else hold
    write(path, t, sp, sn, clk, idd, pp, pn, *trim(t, split), hold, np.full_like(t, bias))


def write_raw(path, t, sp, sn, clk, idd, hold=None):
    hold = np.full_like(t, -3e-12) if hold is None else hold
    write(path, t, sp, sn, clk, idd, hold)


def write_point(folder, k, duty_in, raw, early, late, idd=-3.9e-3, split=50.0, shift=0.0):
    t, clk = square(N_RAW, raw)
    sp, sn = legs(t, duty_in)
    write_raw(folder / f"raw_{k}.txt", t, sp, sn, clk, np.full_like(t, idd))
    duties = [early] * (N_COR - db.COR_PERIODS - 1) + [late] * (db.COR_PERIODS + 1)
    t, clk = square(N_COR, duties)
    sp, sn = legs(t, duty_in)
    write_cor(folder / f"cor_{k}.txt", t, sp, sn, clk, np.full_like(t, idd), split, shift)


def test_measure_reads_input_raw_corrected_settle_and_current(tmp_path):
    write_point(tmp_path, 0, 0.40, raw=0.25, early=0.49, late=0.50, split=80.0, shift=0.3)
    write_point(tmp_path, 1, 0.60, raw=0.70, early=0.52, late=0.51, idd=-2.0e-3, split=15.0)
    a, b = db.measure(tmp_path, 1.8, 2)
    assert a["split"] == pytest.approx(80.0, abs=0.01) and b["split"] == pytest.approx(15.0, abs=0.01)
    assert a["slope"] == pytest.approx(known_slope(shift=0.3), rel=0.01)   # 0.8 of b's
    assert b["slope"] == pytest.approx(known_slope(), rel=0.01)
    assert a["inp"] == pytest.approx(40.0, abs=0.05)
    assert a["raw"] == pytest.approx(25.0, abs=0.2)
    assert a["out"] == pytest.approx(50.0, abs=0.2)
    assert a["settle"] == pytest.approx(1.0, abs=0.2)        # the two windows differ by 1 %
    assert a["current"] == pytest.approx(3.9e-3, rel=1e-6)   # supply current is positive
    assert b["inp"] == pytest.approx(60.0, abs=0.05)
    assert b["raw"] == pytest.approx(70.0, abs=0.2)
    assert b["out"] == pytest.approx(51.0, abs=0.2)
    assert b["settle"] == pytest.approx(1.0, abs=0.2)
    assert b["current"] == pytest.approx(2.0e-3, rel=1e-6)
    assert a["ripple"] == pytest.approx(0.0, abs=0.05)        # every corrected cycle equal
    assert b["ripple"] == pytest.approx(0.0, abs=0.05)


def test_measure_shows_a_ripple_that_the_mean_hides(tmp_path):
    # the last window alternates 48 % and 52 % a cycle: mean 50 %, ripple 4 % p-p
    t, clk = square(N_RAW, 0.3)
    sp, sn = legs(t, 0.5)
    write_raw(tmp_path / "raw_0.txt", t, sp, sn, clk, np.full_like(t, -4e-3))
    duties = [0.48 if k % 2 else 0.52 for k in range(N_COR)]
    t, clk = square(N_COR, duties)
    sp, sn = legs(t, 0.5)
    write_cor(tmp_path / "cor_0.txt", t, sp, sn, clk, np.full_like(t, -4e-3))
    (a,) = db.measure(tmp_path, 1.8, 1)
    assert a["out"] == pytest.approx(50.0, abs=0.3)
    assert a["ripple"] == pytest.approx(4.0, abs=0.1)


def test_measure_fails_on_a_missing_or_garbled_file(tmp_path):
    write_point(tmp_path, 0, 0.5, raw=0.4, early=0.5, late=0.5)
    with pytest.raises(ngspice.NgspiceError):
        db.measure(tmp_path, 1.8, 2)                          # cor_1/raw_1 missing
    (tmp_path / "raw_0.txt").write_text("0 1 0 1\n1 2 1 2\n")  # two columns, not five
    with pytest.raises(ngspice.NgspiceError):
        db.measure(tmp_path, 1.8, 1)


def test_measure_fails_when_the_input_never_crosses(tmp_path):
    t, clk = square(N_COR, 0.5)
    flat = np.full_like(t, 1.0)
    write_raw(tmp_path / "raw_0.txt", t, flat, flat, clk, flat)
    write_cor(tmp_path / "cor_0.txt", t, flat + 0.1, flat, clk, flat)
    with pytest.raises(waves.WaveError):
        db.measure(tmp_path, 1.8, 1)


def test_measure_gives_the_threshold_duties_at_the_point_asked_only(tmp_path):
    write_point(tmp_path, 0, 0.40, raw=0.25, early=0.49, late=0.50)
    write_point(tmp_path, 1, 0.50, raw=0.40, early=0.50, late=0.51)
    a, b = db.measure(tmp_path, 1.8, 2, vth_point=1)
    assert "vth" not in a
    # square()'s edges: 1.8 V in 10 ps, rise and fall; 50 mV moves each by 0.278 ps
    per_50mv = 0.05 * 2 * 10e-12 / 1.8 / T * 100
    v = b["vth"]
    assert v["duty_vth_m50_pct"] == pytest.approx(b["out"] + per_50mv, abs=1e-6)
    assert v["duty_vth_m25_pct"] == pytest.approx(b["out"] + per_50mv / 2, abs=1e-6)
    assert v["duty_vth_p25_pct"] == pytest.approx(b["out"] - per_50mv / 2, abs=1e-6)
    assert v["duty_vth_p50_pct"] == pytest.approx(b["out"] - per_50mv, abs=1e-6)
    assert v["duty_vth_shift_50mv_pct"] == pytest.approx(per_50mv, abs=1e-6)
    assert b["out"] == pytest.approx(51.0, abs=1e-6)


def kinked(s_low, s_high, n=30, high=0.5 * T, vdd=1.8):
    """A clock whose edges have slope S_LOW below vdd/2 and S_HIGH above it (rise and fall
    alike), rising through vdd/2 at k T; as corner points on a grid of T/50."""
    mid = vdd / 2
    ct, cv = [], []
    for k in range(n):
        r = k * T - mid / s_low
        f = k * T + high - mid / s_high
        ct += [r, k * T, k * T + mid / s_high, f, f + mid / s_high, f + mid / s_high + mid / s_low]
        cv += [0.0, mid, vdd, vdd, mid, 0.0]
    ct, cv = np.array(ct) + T, np.array(cv)
    t = np.union1d(ct, np.arange(ct[0], ct[-1], T / 50))
    return t, np.interp(t, ct, cv)


@pytest.mark.parametrize("s_low, s_high", [(1.8 / 10e-12, 1.8 / 30e-12), (1.8 / 30e-12, 1.8 / 10e-12)])
def test_threshold_duties_of_unequal_slopes_pick_the_larger_shift_in_both_orders(s_low, s_high):
    t, v = kinked(s_low, s_high)
    got = db.threshold_duties(t, v, 1.8, 3 * T)
    # below vdd/2 each edge moves dv / s_low (the rise earlier, the fall later), above it dv / s_high
    assert got["duty_vth_m50_pct"] == pytest.approx(50 + 100 * 2 * 0.05 / s_low / T, abs=1e-7)
    assert got["duty_vth_m25_pct"] == pytest.approx(50 + 100 * 2 * 0.025 / s_low / T, abs=1e-7)
    assert got["duty_vth_p25_pct"] == pytest.approx(50 - 100 * 2 * 0.025 / s_high / T, abs=1e-7)
    assert got["duty_vth_p50_pct"] == pytest.approx(50 - 100 * 2 * 0.05 / s_high / T, abs=1e-7)
    slowest = min(s_low, s_high)
    assert got["duty_vth_shift_50mv_pct"] == pytest.approx(100 * 2 * 0.05 / slowest / T, abs=1e-7)


def test_threshold_shift_is_the_larger_change_in_either_order_and_fails_on_nan():
    assert db.threshold_shift(50.0, 50.4, 49.9) == pytest.approx(0.4)
    assert db.threshold_shift(50.0, 49.9, 50.4) == pytest.approx(0.4)
    assert db.threshold_shift(50.0, 49.3, 50.2) == pytest.approx(0.7)     # by magnitude
    with pytest.raises(ValueError):
        db.threshold_shift(50.0, float("nan"), 50.1)


def test_threshold_duties_fail_on_a_clock_that_misses_a_level():
    t, v = kinked(1.8 / 10e-12, 1.8 / 10e-12)
    small = np.clip(v, 0.0, 0.93)            # tops out between vdd/2 + 25 and + 50 mV
    with pytest.raises(waves.WaveError, match="0.95"):
        db.threshold_duties(t, small, 1.8, 3 * T)
    with pytest.raises(waves.WaveError):
        db.threshold_duties(t, np.full_like(t, 1.8), 1.8, 3 * T)


# summary ----------------------------------------------------------------------

def test_ripple_summary_picks_the_worst_inside_40_to_60_in_either_order():
    pts = [35, 40, 50, 60, 65]
    base = [dict(ripple=r) for r in (9.0, 0.1, 0.2, 0.1, 9.0)]   # 35 and 65 % are outside
    assert db.ripple_summary(pts, base) == pytest.approx(0.2)
    a = [dict(ripple=r) for r in (0.0, 0.7, 0.2, 0.3, 0.0)]
    b = [dict(ripple=r) for r in (0.0, 0.3, 0.2, 0.7, 0.0)]
    assert db.ripple_summary(pts, a) == pytest.approx(0.7)
    assert db.ripple_summary(pts, b) == pytest.approx(0.7)
    with pytest.raises(ValueError):
        db.ripple_summary(pts, base[:4])                         # a point missing
    with pytest.raises(ValueError):
        db.ripple_summary(pts, [dict(ripple=float("nan"))] * 5)  # garbled
    with pytest.raises(ValueError):
        db.ripple_summary([35, 65], [dict(ripple=0.1)] * 2)     # nothing inside 40..60


def pt(inp, out, settle=0.001, current=4e-3):
    return dict(inp=inp, raw=0.0, out=out, settle=settle, current=current)


POINTS = [35, 40, 45, 50, 55, 60, 65]


def test_summary_of_known_points():
    found = [pt(35.1, 47.0), pt(40.1, 49.2), pt(45.0, 49.6), pt(50.0, 50.3, current=3.9e-3),
             pt(55.0, 50.4), pt(60.0, 50.6), pt(65.2, 52.0)]
    error, low, high, settle, current = db.summary(POINTS, found)
    assert error == pytest.approx(0.8)      # 49.2 at 40 %; 35 and 65 % are outside 40..60
    assert low == pytest.approx(40.1) and high == pytest.approx(60.0)
    assert settle == pytest.approx(0.001)
    assert current == pytest.approx(3.9e-3)  # the 50 % point's


def test_summary_picks_the_worst_in_either_order_and_by_magnitude():
    base = [pt(35, 50), pt(40, 50), pt(45, 50), pt(50, 50), pt(55, 50), pt(60, 50), pt(65, 50)]
    a = list(base)
    a[1], a[5] = pt(40, 49.3), pt(60, 50.5)          # worst low side, below 50
    b = list(base)
    b[1], b[5] = pt(40, 50.5), pt(60, 50.7)          # worst high side, above 50
    assert db.summary(POINTS, a)[0] == pytest.approx(0.7)
    assert db.summary(POINTS, b)[0] == pytest.approx(0.7)
    c = list(base)
    c[2], c[4] = pt(45, 50, settle=0.02), pt(55, 50, settle=0.05)
    d = list(base)
    d[2], d[4] = pt(45, 50, settle=0.05), pt(55, 50, settle=0.02)
    assert db.summary(POINTS, c)[3] == pytest.approx(0.05)
    assert db.summary(POINTS, d)[3] == pytest.approx(0.05)


def test_summary_range_stops_at_the_first_point_out_on_each_side():
    base = [pt(35.0, 50), pt(40.0, 50), pt(45.0, 50), pt(50.0, 50), pt(55.0, 50), pt(60.0, 50),
            pt(65.0, 50)]
    _, low, high, _, _ = db.summary(POINTS, base)     # every point in: the sweep's two ends
    assert (low, high) == (35.0, 65.0)
    a = list(base)
    a[0], a[5] = pt(35.0, 48.5), pt(60.0, 51.2)      # out at 35 (low side) and 60 (high side)
    _, low, high, _, _ = db.summary(POINTS, a)
    assert (low, high) == (40.0, 55.0)
    b = list(base)
    b[2], b[6] = pt(45.0, 51.5), pt(65.0, 48.0)      # out at 45 and 65: 35 % beyond 45 doesn't count
    _, low, high, _, _ = db.summary(POINTS, b)
    assert (low, high) == (50.0, 60.0)
    c = list(base)
    c[3] = pt(50.2, 51.4)                            # the 50 % point itself out
    _, low, high, _, _ = db.summary(POINTS, c)
    assert low == high == pytest.approx(50.2)


def test_summary_fails_on_missing_or_garbled_points():
    good = [pt(p, 50) for p in POINTS]
    with pytest.raises(ValueError, match="no point between"):
        db.summary([35, 65], [pt(35, 50), pt(65, 50)])
    with pytest.raises(ValueError, match="no 50"):
        db.summary([40, 47.5, 60], [pt(40, 50), pt(47.5, 50), pt(60, 50)])
    with pytest.raises(ValueError, match="measured points"):
        db.summary(POINTS, good[:-2])
    with pytest.raises(ValueError, match="rise"):
        db.summary(list(reversed(POINTS)), good)
    bad = list(good)
    bad[3] = pt(50, float("nan"))
    with pytest.raises(ValueError, match="not finite"):
        db.summary(POINTS, bad)
    with pytest.raises(KeyError):
        db.summary(POINTS, [dict(inp=p) for p in POINTS])


# build_deck -------------------------------------------------------------------

PAIR = """.subckt dcc_pair vdd vss inp inn outp outn errp errn ib
XM1 outn inp s1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15
XM3 outp errp st vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15
XM4 outn errn st vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15
XRs s1 s2 vss sky130_fd_pr__res_high_po w=1 l=3.76
.ends dcc_pair"""


DETECTOR = """.subckt dcc_detector vdd vss clk errp errn ib en
XRfa a errn vss sky130_fd_pr__res_high_po w=0.69 l=8.0
XRfb b errp vss sky130_fd_pr__res_high_po w=0.69 l=8.0
XCd1 a b sky130_fd_pr__cap_mim_m3_1 w=10.6 l=22.665
.ends dcc_detector"""


def cells_with(pair=PAIR, detector=DETECTOR):
    others = [f".subckt {c} a b\n.ends {c}" for c in db.CELLS if c not in ("dcc_pair", "dcc_detector")]
    return "\n".join([pair, detector] + others)


def test_trim_devices_are_found_by_their_gates_fingers_and_all():
    p, n = db.trim_devices(cells_with())
    assert p == ["@m.xdcc.xpair.xm3.msky130_fd_pr__nfet_01v8_lvt[id]"]
    assert n == ["@m.xdcc.xpair.xm4.msky130_fd_pr__nfet_01v8_lvt[id]"]
    extracted = PAIR.replace("XM4 outn errn st vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15",
                             "X7 outn errn st vss sky130_fd_pr__nfet_01v8_lvt\n+ w=20 l=0.15\n"
                             "X8 st errn outn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15")
    p, n = db.trim_devices(cells_with(extracted))
    assert n == ["@m.xdcc.xpair.x7.msky130_fd_pr__nfet_01v8_lvt[id]",
                 "@m.xdcc.xpair.x8.msky130_fd_pr__nfet_01v8_lvt[id]"]
    with pytest.raises(ngspice.NgspiceError, match="errn"):
        db.trim_devices(cells_with(PAIR.replace(" errn st", " other st")))
    with pytest.raises(ngspice.NgspiceError, match="dcc_pair"):
        db.trim_devices(".subckt other a\n.ends")


def test_build_deck_orders_its_parts_and_needs_every_cell():
    cells = cells_with(detector=DETECTOR.replace(" a ", " ia ").replace(" b ", " ib2 ")
                       .replace("a b sky130", "ia ib2 sky130"))
    deck = db.build_deck("* HEADER", cells, None, dict(amp=0.5, fclk=2.4e9), ".control\n.endc\n")
    lines = deck.strip().split("\n")
    assert lines[0].startswith("* Athalf duty-cycle corrector bench")
    assert lines[1] == "* HEADER"
    assert lines[-1] == ".end" and lines[-3:-1] == [".param amp=0.5", ".param fclk=2400000000.0"]
    assert deck.index(".subckt dcc_detector") < deck.index(".include") < deck.index(".control")
    with pytest.raises(ngspice.NgspiceError, match="dcc_driver"):
        db.build_deck("* HEADER", cells.replace(".subckt dcc_driver", ".subckt other"), None, {})
    assert not [line for line in lines if line.startswith(".save ")]   # the control saves
    # the hold switches reach the detector's own integrating nodes
    assert "spa pa_s xdcc.xdet.ia hctl 0 swhold" in lines
    assert "vpa pa_s pj dc 0" in lines
    assert "vjmp pj xdcc.xdet.ib2 dc 0 pwl(0 0 1 0)" in lines
    # trapezoidal integration and KLU as the linear solver (benches/dcc.sp)
    assert ".option method=trap klu" in lines


def test_integrator_nodes_are_the_ripple_resistors_far_ends():
    assert db.integrator_nodes(cells_with()) == ("a", "b")
    extracted = DETECTOR.replace("XRfa a errn vss sky130_fd_pr__res_high_po w=0.69 l=8.0",
                                 "X24 errn n7 vss sky130_fd_pr__res_high_po_0p69 l=8")
    assert db.integrator_nodes(cells_with(detector=extracted)) == ("n7", "b")
    with pytest.raises(ngspice.NgspiceError, match="errp"):
        db.integrator_nodes(cells_with(detector=DETECTOR.replace("XRfb b errp", "XRfb b other")))
    two = DETECTOR.replace(".ends", "XRx c errn vss sky130_fd_pr__res_high_po w=1 l=1\n.ends")
    with pytest.raises(ngspice.NgspiceError, match="errn"):
        db.integrator_nodes(cells_with(detector=two))
    with pytest.raises(ngspice.NgspiceError, match="dcc_detector"):
        db.integrator_nodes(PAIR)


# the schedule of the chained runs -----------------------------------------------

def test_schedule_ends_on_whole_periods_and_holds_before_each_later_point():
    raw, (chain,) = db.schedule(db.POINTS)
    assert [k for k, _ in raw] == list(range(len(db.POINTS)))
    assert raw[0][1] == db.RAW_FIRST and raw[1][1] - raw[0][1] == db.RAW_NEXT
    assert [c["index"] for c in chain] == list(range(len(db.POINTS)))
    start = 0
    for j, c in enumerate(chain):
        assert isinstance(c["end"], int) and c["end"] > start
        if j == 0:
            assert c["hold"] is None and c["samples"][:3] == db.FIRST_SAMPLES
        else:
            assert c["hold"] == (start, start + db.HOLD)
        if c["samples"]:
            # the second round from the first hold's end, then held again
            first_end = c["samples"][2] + db.HOLD_SAMPLES
            assert c["samples"][3:] == tuple(first_end + x for x in db.REFINE_SAMPLES)
            assert c["refine_hold"] == (c["samples"][-1], c["samples"][-1] + db.HOLD_SAMPLES)
        else:
            assert c["refine_hold"] is None
        if 0 < j < db.AITKEN_POINTS:
            assert c["samples"][0] == start + db.HOLD + db.SECOND_SAMPLES[0]
        if j >= db.AITKEN_POINTS:
            assert c["samples"] == () and c["samples_hold"] is None
        if c["samples"]:
            third = c["samples"][2]
            assert c["samples_hold"] == (third, third + db.HOLD_SAMPLES)
            last = (c["refine_hold"] or c["samples_hold"])[1]
            settle = db.SETTLE_AITKEN
        else:
            last, settle = c["hold"][1], db.SETTLE
        # the windows after the last release, and the settling before them
        assert c["end"] - last == settle + db.WINDOWS * db.COR_PERIODS
        start = c["end"]
    with pytest.raises(ValueError):
        db.schedule([40, 50, 45, 60])
    with pytest.raises(ValueError):
        db.schedule([45, 50, 55])


def test_control_stops_once_at_each_event_and_never_at_a_run_end():
    text, raw, (chain,) = db.control(db.ROW_POINTS, 0.68, "a", "b", ["@p[id]"], ["@n[id]"])
    lines = text.split("\n")
    trans = [k for k, line in enumerate(lines) if line.startswith("tran ")]
    assert len(trans) == 2
    tstops = [float(lines[k].split()[2]) for k in trans]
    assert tstops[0] == pytest.approx(raw[-1][1] * db.PERIOD, rel=1e-9)
    assert tstops[1] == pytest.approx(chain[-1]["end"] * db.PERIOD, rel=1e-9)
    for run, tstop in ((lines[:trans[0]], tstops[0]), (lines[trans[0]:trans[1] + 1], tstops[1])):
        stops = [float(line.split()[-1]) for line in run if line.startswith("stop when time eq")]
        assert stops == sorted(stops) and len(set(stops)) == len(stops)
        assert all(0 < t < tstop * (1 - 1e-12) for t in stops)   # none at the run's end
    raw_stops = [line for line in lines[:trans[0]] if line.startswith("stop when")]
    assert len(raw_stops) == len(raw) - 1
    resumes = [line for line in lines[trans[0]:trans[1]] if line == "resume"]
    assert len(resumes) == len(raw) - 1
    events = sum(len(c["samples"]) for c in chain) + 3 * (len(chain) - 1)
    cor_stops = [line for line in lines[trans[0]:trans[1]] if line.startswith("stop when")]
    assert len(cor_stops) == events
    assert len([line for line in lines[trans[1]:] if line == "resume"]) == events
    # each point reports once in each run; the later ones start from the quadratic
    for k in range(len(db.ROW_POINTS)):
        assert lines.count(f"echo dcc uncorrected point {k} done") == 1
        assert lines.count(f"echo dcc corrected point {k} done") == 1
    assert "let pa = 3 * $fa2 - 3 * $fa1 + $fa0" in lines
    # a sampled point's second round takes its limit from its own three later samples
    assert lines.count("let e1 = $sd4 - $sd3") == db.AITKEN_POINTS
    assert "let trim_n = abs(@n[id])" in lines


def test_jump_source_steps_before_each_release_and_is_zero_when_a_hold_starts():
    _, (chain,) = db.schedule(db.ROW_POINTS)
    line = db.jump_source(chain)
    assert line.startswith("alter @vjmp[pwl] = [ ") and line.endswith(" ]")
    words = line[len("alter @vjmp[pwl] = [ "):-2].split()
    times = [float(w) for w in words[0::2]]
    values = words[1::2]
    assert times == sorted(times) and len(set(times)) == len(times)
    holds = sorted((db.PERIOD * sp[0], db.PERIOD * sp[1]) for c in chain
                   for sp in (c["hold"], c["samples_hold"], c["refine_hold"]) if sp)
    # the first point's two holds, the next points' hold and two sample holds, the later ones' hold
    assert len(holds) == 3 * (db.AITKEN_POINTS - 1) + 2 + len(chain) - db.AITKEN_POINTS

    def value(t):          # the PWL's value at t: "0" or "$&r0" (steps of 1 ps between)
        k = max(i for i, x in enumerate(times) if x <= t)
        return values[k]
    for t0, t1 in holds:
        assert value(t0 + 0.5e-12) == "0"              # the switch closes on the mean
        assert value(t1 - 2.5e-12) == "0"
        assert value(t1 - 1.5e-12) == "$&r0"           # and opens on the phase's value
        assert value(t1 + 0.5e-12) == "$&r0"
    assert values[-1] == "0"


def test_hold_value_lines_give_the_ripples_offset_of_a_known_wave(tmp_path):
    """One ngspice run for each phase: a - b = 0.4 + A sin(2 pi t / T + phi) + a drift,
    stopped on a whole period: r0 is the sine's value there, A sin(phi) (the drift taken
    out), and vpa the value asked for less r0."""
    amp, drift = 3e-3, 1e6                    # V, V/s (5 mV over 12 periods)
    stop = 12 * T
    found = {}
    for phi in (1.0, -1.0, 2.5):
        deck = f"""* hold test
va a 0 dc 0 sin(0.5 {amp} {1 / T} 0 0 {math.degrees(phi)})
vd d a dc 0 pwl(0 0 {20 * T} {drift * 20 * T})
vb b 0 dc 0.1
vpa pa_s pj dc 0
vjmp pj b dc 0 pwl(0 0 1 0)
rpa pa_s 0 1g
vmark mark 0 dc 0 pwl(0 0 {stop} 0 {20 * T} 0)
.control
stop when time eq {stop:.9e}
tran 1p {14 * T:.9e} 0 5p
let n = length(time) - 1
let va = v(d)[n]
let vb = v(b)[n]
let pa = va + 0.002
let pb = vb
""" + "\n".join(db.hold_value("v(d)", "v(b)", "alter @vjmp[pwl] = [ 0 0 1e-9 $&r0 ]")) + """
echo r0 = $&r0
echo pd = $&pd
.endc
.end
"""
        figures, _ = ngspice.run(deck, tmp_path, "hold")
        found[phi] = figures["r0"]
        x_stop = 0.4 + amp * math.sin(phi) + drift * stop
        assert figures["r0"] == pytest.approx(amp * math.sin(phi), abs=0.02 * amp)
        assert figures["pd"] == pytest.approx(x_stop + 0.002 - figures["r0"], abs=2e-5)
    assert found[1.0] > 0 > found[-1.0]          # the sign follows the phase


def test_aitken_lines_keep_the_last_term_unless_the_terms_close_in():
    lines = db._aitken("h", ("x0", "x1", "x2"))
    assert lines[:3] == ["let e1 = $x1 - $x0", "let e2 = $x2 - $x1", "let h = $x2"]
    assert "    let h = $x2 - e2 * e2 / (e2 - e1)" in lines
    # the same rule in Python on a geometric sequence: its limit
    def limit(x0, x1, x2):
        e1, e2 = x1 - x0, x2 - x1
        if e1 * e2 > 0 and abs(e2) < 0.9 * abs(e1):
            return x2 - e2 * e2 / (e2 - e1)
        return x2
    assert limit(33.0 - 4, 33.0 - 2, 33.0 - 1) == pytest.approx(33.0)
    assert limit(1.0, 2.0, 1.5) == 1.5          # not monotonic: the last term


def test_split_chains_cuts_each_points_windows(tmp_path):
    raw, cor = db.schedule(db.ROW_POINTS)
    t = np.arange(0, (cor[0][-1]["end"] + 0.01) * db.PERIOD, db.PERIOD / 50)
    sig = np.sin(t)
    np.savetxt(tmp_path / "raw_chain.txt", np.column_stack([x for _ in range(5) for x in (t, sig)]))
    np.savetxt(tmp_path / "cor_chain.txt", np.column_stack([x for _ in range(10) for x in (t, sig)]))
    db.split_chains(tmp_path, raw, cor)
    for k, end in raw:
        data = np.loadtxt(tmp_path / f"raw_{k}.txt")
        assert data.shape[1] == 10
        assert data[-1, 0] == pytest.approx(end * db.PERIOD, abs=db.PERIOD / 49)
        assert data[-1, 0] - data[0, 0] == pytest.approx((db.RAW_PERIODS + 2) * db.PERIOD, rel=0.02)
    for c in cor[0]:
        data = np.loadtxt(tmp_path / f"cor_{c['index']}.txt")
        assert data.shape[1] == 20
        assert data[-1, 0] == pytest.approx(c["end"] * db.PERIOD, abs=db.PERIOD / 49)
    (tmp_path / "cor_chain.txt").write_text("")
    with pytest.raises(ngspice.NgspiceError):
        db.split_chains(tmp_path, raw, cor)


# the trim pair's split, the crossing slope and where the pair is 90 % steered ----------

def test_current_split_known_answers_and_garbled_input():
    t = np.linspace(0, 1e-9, 101)
    assert db.current_split(t, *trim(t, 70.0)) == pytest.approx(70.0)
    assert db.current_split(t, *trim(t, 70.0)[::-1]) == pytest.approx(30.0)    # sides swapped
    # a current that moves: 100 uA then 300 uA on one side, 200 uA on the other
    ip = np.where(t < 0.5e-9, 100e-6, 300e-6)
    assert db.current_split(t, ip, np.full_like(t, 200e-6)) == pytest.approx(50.0, abs=0.6)
    for bad in ((t, np.full_like(t, np.nan), np.ones_like(t)),
                (t, -np.ones_like(t), np.ones_like(t)),
                (t, np.zeros_like(t), np.zeros_like(t)),
                (t[:50], np.ones_like(t), np.ones_like(t)),
                (np.zeros_like(t), np.ones_like(t), np.ones_like(t))):
        with pytest.raises(ValueError):
            db.current_split(*bad)


def test_crossing_slope_known_answers_and_a_shifted_crossing():
    t = np.arange(0, 20 * T, STEP)
    for shift in (0.0, 0.2, -0.2, 0.4):
        pp, pn = comparator_input(t, shift=shift)
        assert db.crossing_slope(t, pn - pp, 2 * T) == pytest.approx(known_slope(shift=shift),
                                                                     rel=0.005)
    # unequal edges: a triangle rising at 3 V/ns and falling at 1 V/ns gives their mean
    period = 0.4e-9
    tt = np.arange(0, 20 * period, period / 400)
    phase = (tt % period) / period
    tri = np.where(phase < 0.25, 3e9 * phase * period, 3e9 * 0.25 * period - 1e9 * (phase - 0.25) * period)
    tri = tri - 0.5 * tri.max()
    assert db.crossing_slope(tt, tri, 0.0) == pytest.approx(2e9, rel=0.01)


def test_crossing_slope_fails_without_crossings_or_on_nan():
    t = np.arange(0, 20 * T, STEP)
    with pytest.raises(waves.WaveError):
        db.crossing_slope(t, np.full_like(t, 0.1), 0.0)
    pp, pn = comparator_input(t)
    with pytest.raises(waves.WaveError):
        db.crossing_slope(t, pn - pp, t[-1] - 0.3 * T)
    d = pn - pp
    d[10] = np.nan
    with pytest.raises(waves.WaveError):
        db.crossing_slope(t, d, 0.0)


def sp_(inp, split, slope=1.0):
    return dict(inp=inp, split=split, slope=slope)


def test_slope_ratios_known_answer_and_garbled_input():
    pts = [40, 50, 60]
    found = [sp_(40, 50, 2.0), sp_(50, 50, 4.0), sp_(60, 50, 3.0)]
    assert db.slope_ratios(pts, found) == pytest.approx([0.5, 1.0, 0.75])
    with pytest.raises(ValueError):
        db.slope_ratios([40, 45, 60], found)              # no 50 % point
    with pytest.raises(ValueError):
        db.slope_ratios(pts, found[:2])
    with pytest.raises(ValueError):
        db.slope_ratios(pts, [sp_(40, 50, 2.0), sp_(50, 50, 0.0), sp_(60, 50, 3.0)])
    with pytest.raises(ValueError):
        db.slope_ratios(pts, [sp_(40, 50, float("nan")), sp_(50, 50, 1.0), sp_(60, 50, 3.0)])


PTS = [35, 40, 45, 50, 55, 60, 65, 70]


def test_steer90_interpolates_inside_the_sweep_on_both_sides_in_either_sense():
    # low side: 20 % at 40, 5 % at 35 -> 10 % at 36.67; high side: 85 % at 60, 95 % at 65
    found = [sp_(35, 5), sp_(40, 20), sp_(45, 35), sp_(50, 50), sp_(55, 70), sp_(60, 85),
             sp_(65, 95), sp_(70, 99)]
    low, xl, high, xh = db.steer90(PTS, found)
    assert low == pytest.approx(35 + 5 * (10 - 5) / 15) and not xl
    assert high == pytest.approx(62.5) and not xh
    mirrored = [sp_(f["inp"], 100 - f["split"]) for f in found]    # the other side steered
    assert db.steer90(PTS, mirrored) == pytest.approx((low, False, high, False))


def test_steer90_extrapolates_beyond_the_sweep_and_says_so():
    # low: 30 % at 35, 35 % at 40: 10 % reached at 15 %; high: 80 at 65, 84 at 70: 90 at 77.5
    found = [sp_(35, 30), sp_(40, 35), sp_(45, 42), sp_(50, 50), sp_(55, 60), sp_(60, 70),
             sp_(65, 80), sp_(70, 84)]
    low, xl, high, xh = db.steer90(PTS, found)
    assert xl and xh
    assert low == pytest.approx(15.0) and high == pytest.approx(77.5)
    # an offset at 50 % (60/40) does not change the target of either side
    shifted = [sp_(f["inp"], f["split"] + 10) for f in found]
    low2, xl2, high2, xh2 = db.steer90(PTS, shifted)
    assert high2 == pytest.approx(65.0) and not xh2                  # 90 % reached at 65 %
    assert low2 == pytest.approx(5.0) and xl2


def test_steer90_fails_on_garbled_input():
    good = [sp_(p, 50 + (p - 50)) for p in PTS]
    with pytest.raises(ValueError):
        db.steer90(PTS, good[:-1])
    with pytest.raises(ValueError):
        db.steer90(list(reversed(PTS)), good)
    with pytest.raises(ValueError):
        db.steer90([35, 40, 45, 55, 60, 65], good[:6])                 # no 50 % point
    with pytest.raises(ValueError):
        db.steer90([45, 50, 55, 60], [sp_(p, p) for p in (45, 50, 55, 60)])   # one point below
    bad = list(good)
    bad[2] = sp_(45, float("nan"))
    with pytest.raises(ValueError):
        db.steer90(PTS, bad)
    flat = [sp_(p, 50) if p < 50 else sp_(p, p) for p in PTS]         # low side never moves
    with pytest.raises(ValueError, match="does not move"):
        db.steer90(PTS, flat)


def test_range_notes_say_when_the_range_is_the_sweep_itself():
    found = [dict(inp=35.0), dict(inp=50.0), dict(inp=70.0)]
    low, high = db.range_notes(found, 35.0, 60.0)
    assert low.startswith("# range_low_pct = 35.000 is the sweep's own lowest point")
    assert high.startswith("# range_high_pct = 60.000: the next point outward leaves")
    low, high = db.range_notes(found, 40.0, 70.0)
    assert "leaves" in low and "own highest point" in high


def test_row_points_are_the_rows_inputs_and_an_unknown_argument_fails(tmp_path):
    assert db.ROW_POINTS[0] == 40.0 and db.ROW_POINTS[-1] == 60.0 and 50.0 in db.ROW_POINTS
    assert all(p in db.POINTS for p in db.ROW_POINTS)
    with pytest.raises(ValueError):
        db.main(tmp_path, ["--rows"])


# per-cycle duty, hold leak, bias current and the gates ---------------------------

def test_measure_gives_the_worst_single_cycle_over_both_windows(tmp_path):
    # the early window alternates 49 / 51 %, the last 50.5 / 49.5 %: the worst cycle is 1 %
    t, clk = square(N_RAW, 0.3)
    sp, sn = legs(t, 0.5)
    write_raw(tmp_path / "raw_0.txt", t, sp, sn, clk, np.full_like(t, -4e-3))
    split = N_COR - db.COR_PERIODS - 1
    duties = [0.49 if k % 2 else 0.51 for k in range(split)]
    duties += [0.495 if k % 2 else 0.505 for k in range(N_COR - split)]
    t, clk = square(N_COR, duties)
    sp, sn = legs(t, 0.5)
    write_cor(tmp_path / "cor_0.txt", t, sp, sn, clk, np.full_like(t, -4e-3))
    (a,) = db.measure(tmp_path, 1.8, 1)
    assert a["cycle_worst"] == pytest.approx(1.0, abs=0.02)      # not 2 (peak-to-peak)
    assert a["ripple"] == pytest.approx(1.0, abs=0.02)           # the last window's p-p
    assert a["out"] == pytest.approx(50.0, abs=0.05)


def test_measure_gives_the_worst_cycle_below_50_as_its_magnitude(tmp_path):
    write_point(tmp_path, 0, 0.5, raw=0.4, early=0.47, late=0.485)
    (a,) = db.measure(tmp_path, 1.8, 1)
    assert a["cycle_worst"] == pytest.approx(3.0, abs=0.02)      # the early window's 47 %


def test_measure_reads_the_hold_leak_in_the_windows_only(tmp_path):
    t, clk = square(N_RAW, 0.3)
    sp, sn = legs(t, 0.5)
    # the raw point's window: -4 nA near its end; before its window 1 mA (not counted)
    hold = np.where(t > t[-1] - 2 * T, -4e-9, 0.0) + np.where(t < 5 * T, 1e-3, 0.0)
    write_raw(tmp_path / "raw_0.txt", t, sp, sn, clk, np.full_like(t, -4e-3), hold)
    t, clk = square(N_COR, 0.5)
    sp, sn = legs(t, 0.5)
    # the hold itself (switch closed, 1 mA) before the corrected windows; 3 nA inside them
    hold = np.where(t < t[-1] - (db.WINDOWS * db.COR_PERIODS + 2) * T, 1e-3, 0.0)
    hold = hold + np.where(np.abs(t - (t[-1] - 1.5 * db.COR_PERIODS * T)) < T, 3e-9, 0.0)
    write_cor(tmp_path / "cor_0.txt", t, sp, sn, clk, np.full_like(t, -4e-3), hold=hold,
              bias=2.5e-5)
    (a,) = db.measure(tmp_path, 1.8, 1)
    assert a["hold_leak"] == pytest.approx(4e-9, rel=1e-6)        # the raw one, by magnitude
    assert a["bias"] == pytest.approx(2.5e-5, rel=1e-6)
    t, clk = square(N_RAW, 0.3)
    write_raw(tmp_path / "raw_0.txt", t, *legs(t, 0.5), clk, np.full_like(t, -4e-3))   # 3 pA
    (b,) = db.measure(tmp_path, 1.8, 1)
    assert b["hold_leak"] == pytest.approx(3e-9, rel=1e-6)        # now the corrected window's


def test_gate_voids_an_unsettled_point_or_a_leaking_switch_in_either_order():
    ok = dict(settle=0.01, hold_leak=2e-13)
    late = dict(settle=0.06, hold_leak=2e-13)
    leak = dict(settle=0.01, hold_leak=-2e-9)
    assert db.gate([40, 50], [ok, ok]) == []
    for found in ([late, ok], [ok, late]):
        (line,) = db.gate([40, 50], found)
        assert line.startswith("Error") and "not settled" in line and "0.0600" in line
    for found in ([leak, ok], [ok, leak]):
        (line,) = db.gate([40, 50], found)
        assert line.startswith("Error") and "hold switch" in line
    assert len(db.gate([40, 50], [late, leak])) == 2
    assert db.gate([40], [dict(settle=0.05, hold_leak=1e-9)]) == []        # at the limits: pass
    assert db.SETTLE_LIMIT_PCT == 0.05 and db.HOLD_LEAK_LIMIT_A == 1e-9


def test_gate_fails_on_a_missing_or_garbled_figure():
    with pytest.raises(ValueError):
        db.gate([40, 50], [dict(settle=0.01, hold_leak=0.0)])                 # a point missing
    with pytest.raises(ValueError):
        db.gate([40], [dict(settle=0.01)])                                    # no leak measured
    with pytest.raises(ValueError):
        db.gate([40], [dict(settle=float("nan"), hold_leak=0.0)])
    with pytest.raises(ValueError):
        db.gate([], [])


def test_worst_inside_picks_the_largest_inside_40_to_60_in_either_order():
    pts = [35, 40, 50, 60, 65]
    a = [dict(cycle_worst=c) for c in (9.0, 0.3, 0.1, 0.2, 9.0)]
    assert db.worst_inside(pts, a, "cycle_worst") == pytest.approx(0.3)
    assert db.worst_inside(pts, a[::-1], "cycle_worst") == pytest.approx(0.3)
    with pytest.raises(ValueError):
        db.worst_inside(pts, a[:4], "cycle_worst")
    with pytest.raises(KeyError):
        db.worst_inside(pts, [dict(ripple=0.1)] * 5, "cycle_worst")


# the rerun of an unsettled point ------------------------------------------------

def test_input_offsets_are_the_sines_at_the_points():
    assert db.input_offsets(0.68, [50.0, 60.0, 35.0]) == pytest.approx(
        [0.0, 0.68 * math.sin(math.pi * 0.1), -0.68 * math.sin(math.pi * 0.15)], abs=1e-12)


def test_a_schedule_needs_three_windows_and_a_rerun_has_its_own_count():
    with pytest.raises(ValueError, match="four windows"):
        db.chain_schedule([0], 3)
    sweep, = db.chain_schedule([3])
    many, = db.chain_schedule([3], db.RERUN_WINDOWS)
    assert many["end"] - sweep["end"] == (db.RERUN_WINDOWS - db.WINDOWS) * db.COR_PERIODS
    n = db.COR_PERIODS
    assert db.window_ends(100, 3) == [100 - 2 * n, 100 - n, 100]
    assert db.window_ends(1e-9, 2, 0.5e-9) == pytest.approx([1e-9 - n * 0.5e-9, 1e-9])


def test_rerun_control_runs_each_point_alone_from_the_bypass():
    vos = db.input_offsets(0.68, db.ROW_POINTS)
    text, schedules = db.rerun_control([1, 6], vos, "a", "b", ["@p[id]"], ["@n[id]"])
    assert sorted(schedules) == [1, 6]
    assert text.startswith(".control\n") and text.rstrip().endswith(".endc")
    assert text.count("tran 5p") == 2 and text.count("rusage traniter") == 2
    assert "wrdata rerun_1.txt" in text and "wrdata rerun_6.txt" in text
    assert "wrdata rerun_6_hold.txt v(xdcc.xdet.a) v(xdcc.xdet.b)" in text
    for k in (1, 6):
        end = schedules[k]["end"]
        assert schedules[k]["hold"] is None and schedules[k]["samples"][:3] == db.FIRST_SAMPLES
        assert f"tran 5p {end * db.PERIOD:.9e}" in text
        assert f"echo dcc corrected point {k} done" in text
    # each transient holds its own point's offset all through
    assert f"alter @vofp[pwl] = [ {0.0:.9e} {vos[1]:.6g} ]" in text
    with pytest.raises(ValueError):
        db.rerun_control([], vos, "a", "b", ["@p[id]"], ["@n[id]"])


def test_window_duties_read_each_window_of_a_clock_whose_duty_steps():
    n = 4 * db.COR_PERIODS + 1
    duties = np.repeat([0.46, 0.48, 0.49, 0.50], db.COR_PERIODS)
    t, clk = square(n, np.append(duties, 0.5), tail=0.999)
    ends = [(w + 1) * db.COR_PERIODS * T + 0.4 * T for w in range(4)]
    got = db.window_duties(t, clk, 0.9, ends)
    assert got == pytest.approx([0.46, 0.48, 0.49, 0.50], abs=2e-4)


def test_settled_duty_is_the_limit_of_a_first_order_settling_from_either_side():
    # steps 0.4, 0.2, 0.1 (ratio 0.5) towards 50.0: both triples give 50.0, settle 0
    assert db.settled_duty([49.3, 49.7, 49.9, 50.0]) == (pytest.approx(50.1), pytest.approx(0.0))
    assert db.settled_duty([50.7, 50.3, 50.1, 50.0]) == (pytest.approx(49.9), pytest.approx(0.0))
    # the limit moving between the two triples is what is left: 50.1, then (steps 0.2 and
    # 0.05, ratio 0.25) 49.95 + 0.05 / 3
    duty, settle = db.settled_duty([49.3, 49.7, 49.9, 49.95])
    assert duty == pytest.approx(49.95 + 0.05 / 3) and settle == pytest.approx(0.15 - 0.05 / 3)
    # only the last four count
    assert db.settled_duty([10.0, 49.3, 49.7, 49.9, 50.0])[0] == pytest.approx(50.1)


def test_settled_duty_takes_no_far_extrapolation_on_trust():
    # ratio 0.8 with the last window 0.4 from the limit, over 0.25: the distance is the settle
    duty, settle = db.settled_duty([47.56, 48.05, 48.44, 48.752])
    assert duty == pytest.approx(50.0, abs=1e-6) and settle == pytest.approx(1.248, abs=1e-3)
    duty, settle = db.settled_duty([49.025, 49.22, 49.376, 49.5008])
    assert duty == pytest.approx(50.0, abs=1e-6) and settle == pytest.approx(0.4992, abs=1e-3)


def test_settled_duty_bounds_a_slow_drift_and_a_ringing_by_their_steps():
    # ratio 0.95 a window, too slow for the limit: the last window, nine times its step left
    duty, settle = db.settled_duty([48.9, 49.0, 49.095, 49.18525])
    assert duty == pytest.approx(49.18525) and settle == pytest.approx(9 * 0.09025)
    # steps of opposite sign (ringing, ripple): the last window, the larger step left
    assert db.settled_duty([49.2, 49.0, 50.0, 49.5]) == (pytest.approx(49.5), pytest.approx(1.0))
    assert db.settled_duty([49.2, 49.5, 50.0, 49.0]) == (pytest.approx(49.0), pytest.approx(1.0))
    # a flat start then a step: not closing in either
    assert db.settled_duty([49.0, 49.0, 49.0, 49.3]) == (pytest.approx(49.3), pytest.approx(0.3))
    assert db.settled_duty([49.7, 49.7, 49.7, 49.7]) == (pytest.approx(49.7), 0.0)
    for bad in ([49.0, 49.5, 49.7], [], [49.0, float("nan"), 49.5, 49.6],
                [49.0, 49.5, 49.6, float("inf")]):
        with pytest.raises(ValueError):
            db.settled_duty(bad)


def test_first_settled_takes_the_first_four_that_settle_else_the_last():
    # ringing that dies out: the first four within the limit end at window 6
    w = [47.0, 48.0, 47.5, 47.8, 47.7, 47.71, 47.709, 47.7091]
    i, duty, settle = db.first_settled(w, limit=0.05)
    assert i == 6 and duty == pytest.approx(47.709, abs=1e-3) and settle <= 0.05
    assert db.first_settled(w, limit=0.0005)[0] == 7
    # ringing to the end: the last four, with the larger step
    assert db.first_settled([47.0, 47.4, 46.9, 47.3, 46.8]) == (4, pytest.approx(46.8),
                                                                pytest.approx(0.5))
    for bad in ([47.0, 47.2, 47.1], [47.0, float("nan"), 47.1, 47.2]):
        with pytest.raises(ValueError):
            db.first_settled(bad)


def test_measure_takes_the_settled_duty_of_the_windows(tmp_path):
    t, clk = square(N_RAW, 0.3)
    sp, sn = legs(t, 0.5)
    write_raw(tmp_path / "raw_0.txt", t, sp, sn, clk, np.full_like(t, -4e-3))
    n = db.COR_PERIODS
    # the last four windows at 49.3, 49.7, 49.9 and 49.95 % (each window's periods alike)
    duties = ([0.493] * (N_COR - 4 * n - 1) + [0.493] * n + [0.497] * n + [0.499] * n
              + [0.4995] * (n + 1))
    t, clk = square(N_COR, duties)
    sp, sn = legs(t, 0.5)
    write_cor(tmp_path / "cor_0.txt", t, sp, sn, clk, np.full_like(t, -4e-3))
    (a,) = db.measure(tmp_path, 1.8, 1)
    assert a["out"] == pytest.approx(49.95 + 0.05 / 3, abs=0.01)
    assert a["last_window"] == pytest.approx(49.95, abs=0.01)
    assert a["settle"] == pytest.approx(0.15 - 0.05 / 3, abs=0.01)


def test_measure_says_when_the_uncorrected_output_is_not_a_clock(tmp_path):
    write_point(tmp_path, 0, 0.5, raw=0.4, early=0.5, late=0.5)
    t = np.arange(0.0, (N_RAW - 1 + 0.25) * T, STEP)
    runt = 0.96 + 0.05 * np.sin(2 * np.pi * t / T)    # just above vdd/2, never crossing it
    write_raw(tmp_path / "raw_0.txt", t, *legs(t, 0.5), runt, np.full_like(t, -4e-3))
    (a,) = db.measure(tmp_path, 1.8, 1)
    assert isinstance(a["raw"], str) and a["raw"].startswith("not a clock")
    assert a["out"] == pytest.approx(50.0, abs=0.05)


def test_cut_writes_each_span_and_fails_on_a_short_one(tmp_path):
    t = np.arange(0, 40 * T, T / 50)
    write(tmp_path / "src.txt", t, t * 1e9, -t)
    db.cut(tmp_path / "src.txt", 2, [(tmp_path / "a.txt", 30 * T)], 10)
    got = np.loadtxt(tmp_path / "a.txt")
    assert got[0, 0] == pytest.approx(20 * T, abs=T / 50) and got[-1, 0] == pytest.approx(30 * T, abs=T / 50)
    assert got[:, 3] == pytest.approx(-got[:, 0])
    with pytest.raises(ngspice.NgspiceError):
        db.cut(tmp_path / "src.txt", 2, [(tmp_path / "b.txt", 0.5 * T)], 0.1)
