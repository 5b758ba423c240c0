"""Short tests of the feedback divider bench's own measurements (athalf/divbench.py):
synthetic signals with known answers, a worst picked in both orders, and missing or
garbled inputs that must fail. No ngspice: where a function runs a deck, ngspice.run is
replaced by one that writes the waveforms that the deck would have written."""
import numpy as np
import pytest

from athalf import corners, ngspice, waves
from athalf import divbench as db

FIN = 2.4e9
VDD = 1.8


def pulses(t, rises, width, edge=20e-12, low=0.0, high=VDD):
    """A train of trapezoid pulses: each rises through the middle at one of RISES and falls
    through it WIDTH later, with linear edges of EDGE seconds; LOW before and after."""
    bp_t, bp_v = [], []
    for r in rises:
        bp_t += [r - edge / 2, r + edge / 2, r + width - edge / 2, r + width + edge / 2]
        bp_v += [low, high, high, low]
    return np.interp(t, bp_t, bp_v, left=low, right=low)


def clock(t, f, delay=0.0, duty=0.5, **kw):
    """A clock of frequency f whose rising edges cross the middle at delay + k/f."""
    period = 1.0 / f
    rises = delay + period * np.arange(-1, int(t[-1] / period) + 2)
    return pulses(t, rises, duty * period, **kw)


def divided(t, ratio, fin=FIN, duty=0.5, offset=0.3, **kw):
    """A divider output: a rising edge every RATIO input periods, OFFSET input periods after
    an input edge (well away from the input's edges)."""
    return clock(t, fin / ratio, delay=offset / fin, duty=duty, **kw)


def grid(t_end=60e-9, step=5e-12):
    return np.arange(0.0, t_end + step / 2, step)


def tank(t, amp=0.6):
    """The differential input: rising zero crossings at k / FIN."""
    return amp * np.sin(2 * np.pi * FIN * t)


# --- counts -----------------------------------------------------------------------------

def input_edges(n=400):
    return np.arange(n) / FIN


@pytest.mark.parametrize("ratio", [12, 11, 13, 6, 24])
def test_counts_give_the_ratio_of_exact_edges(ratio):
    ein = input_edges()
    eout = (np.arange(5, 380, ratio) + 0.3) / FIN
    n = db.counts(ein, eout)
    assert n.size == eout.size - 1
    assert np.all(n == ratio)


def test_an_output_edge_beside_an_input_edge_is_counted_once():
    # fb's edge within a picosecond of an input edge, alternately before and after it
    # (doc/failures/div-bench-edge-count.md): still 12 in every period.
    ein = input_edges()
    k = np.arange(12, 380, 12)
    eout = k / FIN + np.where(np.arange(k.size) % 2, 1e-12, -1e-12)
    assert np.all(db.counts(ein, eout) == 12)


@pytest.mark.parametrize("first,second", [(12, 13), (13, 12)])
def test_counts_keep_each_period_in_both_orders(first, second):
    ein = input_edges()
    steps = [first, second] * 10
    eout = (5 + np.concatenate([[0], np.cumsum(steps)]) + 0.3) / FIN
    n = db.counts(ein, eout)
    assert list(n) == steps


def test_an_output_edge_that_wobbles_by_less_than_whole_still_counts_12():
    # The chain's delay wandering by up to 0.04 input period (17 ps) from edge to edge.
    ein = input_edges()
    k = np.arange(12, 380, 12)
    wobble = 0.04 * np.where(np.arange(k.size) % 2, 1.0, -1.0)
    assert np.all(db.counts(ein, (k + 0.5 + wobble) / FIN) == 12)


@pytest.mark.parametrize("ratio", [12.4, 11.6, 12.5])
def test_an_output_not_locked_to_the_input_does_not_count_as_whole(ratio):
    # A divider running free at fin / 12.4 (say a CML stage self-oscillating on a weak
    # input) must not read 12 in every period.
    ein = input_edges()
    eout = (5.3 + ratio * np.arange(25)) / FIN
    n = db.counts(ein, eout)
    assert not np.any(n == 12)
    assert n == pytest.approx(ratio, abs=1e-3)


@pytest.mark.parametrize("ein,eout", [
    ([], [1e-9, 2e-9, 3e-9]),                                    # no input edges
    ([1e-9], [1e-9, 2e-9, 3e-9]),                                # one input edge
    (input_edges(), []),                                         # no output edges
    (input_edges(), [5e-9]),                                     # one output edge
    (input_edges(), [1e-6, 2e-6]),                               # outputs beyond the input
    (np.append(input_edges(), np.nan), [5e-9, 10e-9]),           # NaN input edge
    (input_edges(), [5e-9, np.nan, 10e-9]),                      # NaN output edge
    (input_edges()[::-1], [5e-9, 10e-9]),                        # input edges not rising
    (input_edges(), [10e-9, 5e-9, 15e-9]),                       # output edges not rising
])
def test_counts_of_missing_or_garbled_edges_raise(ein, eout):
    with pytest.raises(waves.WaveError):
        db.counts(ein, eout)


# --- edge_delays and alternation --------------------------------------------------------

def alternating(a, b, n=30, ratio=12, start=5):
    """Output edges every RATIO input periods, their delays after the input edge a, b, a, b..."""
    k = start + ratio * np.arange(n)
    return k / FIN + np.where(np.arange(n) % 2, b, a)


@pytest.mark.parametrize("a,b", [(250e-12, 253.4e-12), (253.4e-12, 250e-12)])
def test_alternation_of_a_period_2_delay_is_its_step_in_both_orders(a, b):
    ein, eout = input_edges(), alternating(a, b)
    assert db.edge_delays(ein, eout) == pytest.approx(np.where(np.arange(30) % 2, b, a), abs=1e-16)
    assert db.alternation(ein, eout) == pytest.approx(3.4e-12, abs=1e-16)


def test_a_steady_delay_has_no_alternation():
    assert db.alternation(input_edges(), alternating(260e-12, 260e-12)) == pytest.approx(0.0, abs=1e-16)


def test_alternation_takes_the_last_20_cycles_only():
    # The first 9 edges settle with a large step; the last 21 alternate by 0.2 ps.
    ein = input_edges()
    eout = alternating(250e-12, 250.2e-12)
    eout[:9] += 30e-12 * np.arange(9, 0, -1)
    assert db.alternation(ein, eout) == pytest.approx(0.2e-12, abs=1e-16)
    assert db.alternation(ein, eout, last=29) > 1e-12


def test_a_delay_beside_an_input_edge_does_not_jump_a_period():
    # fb's edge alternately 1 ps before and after an input edge: a step of 2 ps, not 416 ps.
    ein = input_edges()
    eout = alternating(-1e-12, 1e-12, start=12)
    d = db.edge_delays(ein, eout)
    assert np.ptp(d) == pytest.approx(2e-12, abs=1e-16)
    assert db.alternation(ein, eout) == pytest.approx(2e-12, abs=1e-16)


@pytest.mark.parametrize("case", ["few", "nan in", "nan out", "in back", "out back", "free", "empty",
                                  "last0"])
def test_alternation_of_missing_or_garbled_edges_raises(case):
    ein, eout, last = input_edges(), alternating(250e-12, 253e-12), db.ALT_LAST
    if case == "few":
        eout = eout[:20]                                     # 20 edges: 19 cycles
    elif case == "nan in":
        ein = np.append(ein, np.nan)
    elif case == "nan out":
        eout = eout.copy()
        eout[5] = np.nan
    elif case == "in back":
        ein = ein[::-1]
    elif case == "out back":
        eout = eout[::-1]
    elif case == "free":
        eout = (5.3 + 12.4 * np.arange(30)) / FIN            # not locked to the input
    elif case == "empty":
        eout = eout[:0]
    elif case == "last0":
        last = 0
    with pytest.raises(waves.WaveError):
        db.alternation(ein, eout, last)


# --- full_swing -------------------------------------------------------------------------

def swing_case(low, high, vdd=VDD):
    t = grid(30e-9)
    v = divided(t, 12, low=low, high=high)
    edges = waves.crossings(t, v, (low + high) / 2, "rise")
    return t, v, edges, vdd


def test_a_rail_to_rail_output_has_full_swing():
    assert db.full_swing(*swing_case(0.0, VDD)) is True


@pytest.mark.parametrize("low,high", [(0.3, VDD), (0.0, 1.5), (0.3, 1.5),
                                      (0.19, VDD), (0.0, 1.61)])
def test_a_swing_that_stops_short_of_a_rail_fails(low, high):
    # 10% and 90% of 1.8 V are 0.18 and 1.62 V: 0.19 and 1.61 V are just short.
    assert db.full_swing(*swing_case(low, high)) is False


def test_the_thresholds_follow_vdd():
    # 0 to 1.6 V: short of 90% of 1.8 V (1.62), but full for 1.71 V (1.539).
    t, v, edges, _ = swing_case(0.0, 1.6)
    assert db.full_swing(t, v, edges, 1.8) is False
    assert db.full_swing(t, v, edges, 1.71) is True
    t, v, edges, _ = swing_case(0.17, 1.63)
    assert db.full_swing(t, v, edges, 1.8) is True


@pytest.mark.parametrize("short", [0, -1])
def test_one_short_period_fails_the_swing_first_or_last(short):
    t = grid(30e-9)
    v = divided(t, 12)
    edges = waves.crossings(t, v, VDD / 2, "rise")
    a, b = edges[short - 1 if short else 0], edges[short if short else 1]
    inside = (t > a) & (t < b)                           # that one period stops at 0.4 V
    v = np.where(inside, np.maximum(v, 0.4), v)
    assert db.full_swing(t, v, edges, VDD) is False


@pytest.mark.parametrize("case", ["one edge", "no edge", "nan", "empty", "lengths", "vdd0", "vddnan",
                                  "edges back"])
def test_full_swing_of_garbled_input_raises(case):
    t, v, edges, vdd = swing_case(0.0, VDD)
    if case == "one edge":
        edges = edges[:1]
    elif case == "no edge":
        edges = edges[:0]
    elif case == "nan":
        v = v.copy()
        v[v.size // 2] = np.nan
    elif case == "empty":
        t, v = t[:0], v[:0]
    elif case == "lengths":
        v = v[:-1]
    elif case == "vdd0":
        vdd = 0.0
    elif case == "vddnan":
        vdd = float("nan")
    elif case == "edges back":
        edges = edges[::-1]
    with pytest.raises(waves.WaveError):
        db.full_swing(t, v, edges, vdd)


# --- division ---------------------------------------------------------------------------

def test_a_divide_by_12_of_a_2p4_ghz_sine_gives_12():
    t = grid()
    assert db.division(t, tank(t), divided(t, 12), VDD, 15e-9, 0.0) == (12, 12, True)


@pytest.mark.parametrize("ratio", [11, 13, 6, 24])
def test_other_ratios_do_not_pass_as_12(ratio):
    t = grid(120e-9, 10e-12)
    lo, hi, swing = db.division(t, tank(t), divided(t, ratio), VDD, 15e-9, 0.0)
    assert (lo, hi) == (ratio, ratio) and swing


def test_a_free_running_output_does_not_pass_as_12():
    t = grid()
    lo, hi, _ = db.division(t, tank(t), divided(t, 12.4), VDD, 15e-9, 0.0)
    assert lo != 12 and hi != 12
    assert lo == pytest.approx(12.4, abs=1e-3) and hi == pytest.approx(12.4, abs=1e-3)


@pytest.mark.parametrize("first,second", [(12, 13), (13, 12)])
def test_division_picks_the_min_and_max_in_both_orders(first, second):
    t = grid(80e-9)
    rises = (5.3 + np.concatenate([[0], np.cumsum([first, second] * 20)])) / FIN
    v = pulses(t, rises, 6 / FIN)
    assert db.division(t, tank(t), v, VDD, 15e-9, 0.0) == (12, 13, True)


def test_division_counts_only_after_t_from():
    # Divides by 11 during start-up, then by 12 from 20 ns on.
    t = grid(80e-9)
    early = 5.3 + 11 * np.arange(4)
    late = early[-1] + 12 * np.arange(1, 16)
    v = pulses(t, np.concatenate([early, late]) / FIN, 5 / FIN)
    assert db.division(t, tank(t), v, VDD, 20e-9, 0.0) == (12, 12, True)
    assert db.division(t, tank(t), v, VDD, 0.0, 0.0) == (11, 12, True)


def test_division_reports_a_short_swing():
    t = grid()
    v = divided(t, 12, low=0.4, high=VDD)
    assert db.division(t, tank(t), v, VDD, 15e-9, 0.0) == (12, 12, False)


def test_division_of_a_logic_input_at_its_own_level():
    # The fb50 and clk50 case: a CMOS input crossing vdd / 2, output at 1/4.
    t = grid(200e-9, 20e-12)
    vin = clock(t, 200e6, delay=1e-9)
    vout = clock(t, 50e6, delay=1.3e-9)
    assert db.division(t, vin, vout, VDD, 20e-9, VDD / 2) == (4, 4, True)
    vout2 = clock(t, 100e6, delay=1.3e-9)
    assert db.division(t, vin, vout2, VDD, 20e-9, VDD / 2) == (2, 2, True)


@pytest.mark.parametrize("level", [0.0, VDD, 0.5])
def test_a_stopped_output_can_not_pass(level):
    t = grid()
    lo, hi, swing = db.division(t, tank(t), np.full_like(t, level), VDD, 15e-9, 0.0)
    assert (lo, hi, swing) == (0, 0, False)


def test_an_output_that_stops_after_two_edges_can_not_pass():
    t = grid()
    v = pulses(t, np.array([5.3, 17.3, 29.3, 41.3]) / FIN, 6 / FIN)   # last rises near 17 ns
    assert db.division(t, tank(t), v, VDD, 15e-9, 0.0) == (0, 0, False)


@pytest.mark.parametrize("case", ["flat input", "nan input", "nan output", "empty", "lengths", "vdd"])
def test_division_of_garbled_input_raises(case):
    t = grid()
    vin, vout, vdd = tank(t), divided(t, 12), VDD
    if case == "flat input":
        vin = np.zeros_like(t)
    elif case == "nan input":
        vin[100] = np.nan
    elif case == "nan output":
        vout[5000] = np.nan
    elif case == "empty":
        t, vin, vout = t[:0], vin[:0], vout[:0]
    elif case == "lengths":
        vout = vout[:-3]
    elif case == "vdd":
        vdd = -1.8
    with pytest.raises(waves.WaveError):
        db.division(t, vin, vout, vdd, 15e-9, 0.0)


# --- phasor -----------------------------------------------------------------------------

def uneven_grid(t0, t1, points, seed=1):
    """A time grid with steps between 0.5 and 1.5 of the mean, like ngspice's."""
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    t = t0 + np.concatenate([[0], np.cumsum(steps)])
    return t0 + (t - t0) * (t1 - t0) / (t[-1] - t0)


@pytest.mark.parametrize("amp,phase", [(0.6, 0.0), (0.25, 1.0), (1.3, -2.5), (0.01, np.pi / 2)])
def test_the_phasor_of_a_sinusoid_is_its_amplitude_and_phase(amp, phase):
    t = uneven_grid(15e-9, 25e-9, 3000)                 # 24 periods, about 3.3 ps a step
    v = 0.9 + amp * np.cos(2 * np.pi * FIN * t + phase)
    p = db.phasor(t, v, FIN)
    assert abs(p) == pytest.approx(amp, rel=1e-3)
    assert np.angle(p * np.exp(-1j * phase)) == pytest.approx(0.0, abs=1e-3)


def test_the_phasor_of_a_sine_lags_its_cosine_by_a_quarter_period():
    t = uneven_grid(0.0, 5e-9, 2000)
    p = db.phasor(t, 0.5 * np.sin(2 * np.pi * FIN * t), FIN)
    assert p.real == pytest.approx(0.0, abs=1e-3)
    assert p.imag == pytest.approx(-0.5, rel=1e-3)


def test_the_phasor_holds_only_its_own_frequency_over_whole_periods():
    # 4.6 periods of a wave with a large second harmonic and a DC offset: the phasor keeps
    # four whole periods, on which the harmonic does not leak into the fundamental.
    t = uneven_grid(0.0, 4.6 / FIN, 1500)
    w = 2 * np.pi * FIN * t
    v = 1.0 + 0.4 * np.cos(w + 0.7) + 0.5 * np.cos(2 * w + 0.3) + 0.3 * np.sin(3 * w)
    p = db.phasor(t, v, FIN)
    assert p == pytest.approx(0.4 * np.exp(0.7j), abs=2e-4)
    # Nor is the fundamental read at twice or half its frequency.
    t = uneven_grid(0.0, 10e-9, 4000)
    v = 0.6 * np.cos(2 * np.pi * FIN * t)
    assert abs(db.phasor(t, v, 2 * FIN)) < 2e-3
    assert abs(db.phasor(t, v, FIN / 2)) < 2e-3
    assert abs(db.phasor(t, v, FIN)) == pytest.approx(0.6, rel=1e-3)


@pytest.mark.parametrize("case", ["short", "empty", "nan", "lengths", "time back", "f0", "fneg", "fnan"])
def test_the_phasor_of_garbled_input_raises(case):
    t = uneven_grid(0.0, 5e-9, 2000)
    v, f = np.cos(2 * np.pi * FIN * t), FIN
    if case == "short":
        t, v = t[:600], v[:600]                         # 3.6 periods
    elif case == "empty":
        t, v = t[:0], v[:0]
    elif case == "nan":
        v[700] = np.nan
    elif case == "lengths":
        v = v[:-1]
    elif case == "time back":
        t = t.copy()
        t[500], t[501] = t[501], t[500]
    elif case == "f0":
        f = 0.0
    elif case == "fneg":
        f = -FIN
    elif case == "fnan":
        f = float("nan")
    with pytest.raises(waves.WaveError):
        db.phasor(t, v, f)


# --- read -------------------------------------------------------------------------------

def write_columns(path, t, *cols):
    np.savetxt(path, np.column_stack([x for c in cols for x in (t, c)]))
    return path


def test_read_keeps_the_first_sample_of_a_repeated_time(tmp_path):
    t = np.array([0.0, 1e-12, 1e-12, 2e-12, 3e-12])
    path = write_columns(tmp_path / "d.txt", t, np.array([0.0, 1.0, 9.0, 2.0, 3.0]), t * 2)
    tr, (a, b) = db.read(path, 2)
    assert list(tr) == [0.0, 1e-12, 2e-12, 3e-12]
    assert list(a) == [0.0, 1.0, 2.0, 3.0]
    assert list(b) == pytest.approx([0.0, 2e-12, 4e-12, 6e-12])


@pytest.mark.parametrize("case", ["time back", "nan", "columns", "missing", "empty"])
def test_read_of_a_garbled_or_missing_file_raises(tmp_path, case):
    t = np.array([0.0, 1e-12, 2e-12, 1.5e-12, 3e-12])
    v = np.array([0.0, 1.0, 2.0, 1.5, 3.0])
    path = tmp_path / "d.txt"
    if case == "time back":
        write_columns(path, t, v)
    elif case == "nan":
        v[2] = np.nan
        write_columns(path, np.sort(t), v)
    elif case == "columns":
        np.savetxt(path, np.column_stack([t, v, t]))
    elif case == "empty":
        path.write_text("")
    with pytest.raises(ngspice.NgspiceError):
        db.read(path, 1)


# --- run_point, run_clk50, run_states: the figures from the written waveforms ------------

CIN, RIN = 20e-15, 5e3          # the synthetic load of div2_cml's input
FOUND = {"ia_xcml": 310e-6, "ia_xc2c": 150e-6, "ia_xt600": 40e-6, "ia_xd3": 30e-6,
         "ia_xt100": 20e-6, "ia_xt50": 10e-6, "ia_supply": 0.56e-3, "vib": 0.62, "iib": 20e-6}


def main_waves(t, fb_ratio=12, c1p_amp=0.2, c1n_amp=0.175, vcm=1.03, fb_step=0.0):
    """The eight probes of run_point: a tank through 100 ohm into a load of CIN parallel RIN."""
    w = 2 * np.pi * FIN
    inp = vcm + 0.6 * np.sin(w * t)
    current = CIN * 0.6 * w * np.cos(w * t) + (inp - vcm) / RIN
    tp = inp + 100.0 * current
    tn = 2 * vcm - tp
    fb = divided(t, fb_ratio, duty=0.42)
    if fb_step:
        # fb's rising edge FB_STEP later on every other cycle
        rises = (0.3 + fb_ratio * np.arange(-1, int(t[-1] * FIN / fb_ratio) + 2)) / FIN
        late = np.where(np.arange(rises.size) % 2, fb_step, 0.0)
        fb = pulses(t, rises + late, 0.42 * fb_ratio / FIN)
    fb50 = divided(t, 4 * fb_ratio, duty=0.5, offset=0.7)
    wc = 2 * np.pi * FIN / 2
    c1p = 1.2 + c1p_amp * np.sin(wc * t)
    c1n = 1.2 - c1n_amp * np.sin(wc * t)
    c1 = divided(t, 2, duty=0.47, offset=0.5)
    return [tp, tn, inp, fb, fb50, c1p, c1n, c1]


@pytest.fixture
def fake_run(monkeypatch):
    """ngspice.run replaced: writes the waveforms that WRITE gives into the folder's data file."""
    calls = {}

    def install(write, found=None):
        def run(text, folder, name="run", **kw):
            calls.setdefault("names", []).append(name)
            write(folder)
            return dict(FOUND if found is None else found), ""
        monkeypatch.setattr(ngspice, "run", run)
        monkeypatch.setattr(db, "deck", lambda *a, **k: "* deck\n")
        return calls
    return install


def write_main(**kw):
    def write(folder):
        t = grid(db.T_MAIN)
        write_columns(folder / "fbdiv.txt", t, *main_waves(t, **kw))
    return write


def test_run_point_makes_every_figure_of_a_known_divider(tmp_path, fake_run):
    fake_run(write_main())
    out = db.run_point(tmp_path, "", "", "main", VDD, 1.03, 0.6, tstop=db.T_MAIN, full=True)
    assert (out["fb_count_min"], out["fb_count_max"], out["ok"]) == (12, 12, 1)
    assert out["fb_mhz"] == pytest.approx(200.0, rel=1e-4)
    assert out["fb_duty"] == pytest.approx(0.42, abs=2e-3)
    assert out["fb_alternation_ps"] == pytest.approx(0.0, abs=0.05)
    assert (out["fb50_count_min"], out["fb50_count_max"], out["fb50_ok"]) == (4, 4, 1)
    assert out["fb50_mhz"] == pytest.approx(50.0, rel=1e-4)
    assert out["fb50_duty"] == pytest.approx(0.5, abs=2e-3)
    assert out["c1_duty"] == pytest.approx(0.47, abs=2e-3)
    assert out["cml_swing_v"] == pytest.approx(0.35, rel=1e-3)
    assert out["cin_ff"] == pytest.approx(CIN * 1e15, rel=5e-3)
    assert out["rin_kohm"] == pytest.approx(RIN / 1e3, rel=5e-3)
    assert out["i_xcml_div2_cml_ua"] == pytest.approx(310.0)
    assert out["i_xd3_div3_cmos_ua"] == pytest.approx(30.0)
    assert out["i_xt50_div2_tspc_ua"] == pytest.approx(10.0)
    assert out["i_total_ma"] == pytest.approx(0.56)
    assert out["v_ib"] == pytest.approx(0.62)
    assert out["ib_ua"] == pytest.approx(20.0)


def test_run_point_measures_fb_s_alternation(tmp_path, fake_run):
    fake_run(write_main(fb_step=3.3e-12))
    out = db.run_point(tmp_path, "", "", "main", VDD, 1.03, 0.6, tstop=db.T_MAIN, full=True)
    assert out["fb_alternation_ps"] == pytest.approx(3.3, abs=0.05)
    assert out["ok"] == 1


@pytest.mark.parametrize("p,n", [(0.2, 0.175), (0.175, 0.2)])
def test_run_point_takes_the_smaller_cml_swing_in_both_orders(tmp_path, fake_run, p, n):
    fake_run(write_main(c1p_amp=p, c1n_amp=n))
    out = db.run_point(tmp_path, "", "", "main", VDD, 1.03, 0.6, tstop=db.T_MAIN, full=True)
    assert out["cml_swing_v"] == pytest.approx(0.35, rel=1e-3)


@pytest.mark.parametrize("ratio", [11, 6, 12.4])
def test_a_sweep_point_that_does_not_divide_by_12_scores_0(tmp_path, fake_run, ratio):
    fake_run(write_main(fb_ratio=ratio))
    out = db.run_point(tmp_path, "", "", "p", VDD, 1.03, 0.6)
    assert out["ok"] == 0
    assert out["fb_count_min"] == pytest.approx(ratio, abs=1e-3)


def test_a_main_run_that_did_not_print_a_figure_fails(tmp_path, fake_run):
    found = dict(FOUND)
    del found["vib"]
    fake_run(write_main(), found)
    with pytest.raises(ngspice.NgspiceError):
        db.run_point(tmp_path, "", "", "main", VDD, 1.03, 0.6, tstop=db.T_MAIN, full=True)


def test_a_run_that_wrote_no_waveforms_fails(tmp_path, fake_run):
    fake_run(lambda folder: None)
    with pytest.raises(ngspice.NgspiceError):
        db.run_point(tmp_path, "", "", "p", VDD, 1.03, 0.6)


@pytest.mark.parametrize("f_out,want", [(50e6, (4, 4, 1)), (100e6, (2, 2, 0))])
def test_run_clk50_counts_reference_periods(tmp_path, fake_run, f_out, want):
    def write(folder):
        t = grid(160e-9, 5e-12)
        source = clock(t, 200e6, delay=2e-9, edge=50e-12)
        # ref after the 50 ohm: 10 ps late, and 1 ps more on every other edge
        rises = 2e-9 + 10e-12 + 5e-9 * np.arange(-1, 34)
        ref = pulses(t, rises + np.where(np.arange(rises.size) % 2, 1e-12, 0.0), 2.5e-9, edge=50e-12)
        out = clock(t, f_out, delay=2.3e-9, duty=0.5)
        write_columns(folder / "clk50.txt", t, ref, out, source)
    fake_run(write)
    out = db.run_clk50(tmp_path, "", "", VDD)
    assert (out["clk50_count_min"], out["clk50_count_max"], out["clk50_ok"]) == want
    assert out["clk50_duty"] == pytest.approx(0.5, abs=2e-3)
    assert out["ref_alternation_ps"] == pytest.approx(1.0, abs=0.01)


def test_run_states_counts_the_states_that_divide(tmp_path, fake_run):
    # tspc 5 passes its clock through (divides by 1), div3 9 divides by 2, div3 2 starts
    # wrong but divides by 3 from 1 ns, and div3 12 divides by 3 on out but by 2 on aux:
    # 7 of 8 and 14 of 16.
    def write(folder):
        t = grid(20e-9, 10e-12)
        cols, aux = [], []
        for k in range(8):
            ck = clock(t, 1.2e9, delay=0.2e-9)
            cols += [ck, clock(t, 1.2e9 / (1 if k == 5 else 2), delay=0.2e-9 + 0.25 / 1.2e9)]
        for k in range(16):
            ck = clock(t, 600e6, delay=0.2e-9)
            if k == 2:
                rises = 0.2e-9 + (0.25 + np.concatenate([[0, 1], 2 + 3 * np.arange(12)])) / 600e6
                out = pulses(t, rises, 0.5 / 600e6)
            else:
                out = clock(t, 600e6 / (2 if k == 9 else 3), delay=0.2e-9 + 0.25 / 600e6)
            cols += [ck, out]
            aux.append(clock(t, 600e6 / (2 if k in (9, 12) else 3), delay=0.2e-9 + 0.27 / 600e6))
        write_columns(folder / "states.txt", t, *cols, *aux)
    fake_run(write)
    assert db.run_states(tmp_path, "", "", VDD) == {"states_tspc_ok": 7, "states_div3_ok": 14}


# --- main: the sweep's figures ----------------------------------------------------------

def sweep_main(monkeypatch, tmp_path, capsys, failing, main_ok=1):
    """main at tt with run_point replaced: points whose name is in FAILING score 0."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(ngspice, "header_text", lambda *a, **k: "* header\n")
    monkeypatch.setattr(db, "cells_text", lambda: "")
    monkeypatch.setattr(db, "run_clk50", lambda *a: {})
    monkeypatch.setattr(db, "run_states", lambda *a: {})

    def run_point(folder, header, cells, name, vdd, vcm, vamp, fin=db.F_NOM, ibias=20e-6,
                  tstop=db.T_SWEEP, full=False):
        ok = main_ok if name == "main" else int(name not in failing)
        return {"fb_count_min": 12, "fb_count_max": 12, "ok": ok}
    monkeypatch.setattr(db, "run_point", run_point)
    assert db.main(["tt"]) == 0
    lines = [x.split(" = ") for x in capsys.readouterr().out.strip().split("\n")]
    return {k: float(v) for k, v in lines}


def test_the_range_runs_out_from_2p4_ghz_to_the_first_failure(monkeypatch, tmp_path, capsys):
    # 1.4 and 4.0 GHz fail: 1.0 GHz, which divides, lies beyond a failure and does not count.
    out = sweep_main(monkeypatch, tmp_path, capsys, {"f1p4", "f4p0"})
    assert (out["range_lo_ghz"], out["range_hi_ghz"]) == (1.8, 3.5)
    assert out["ok_f1p0"] == 1 and out["ok_f1p4"] == 0 and out["ok_f4p0"] == 0
    assert out["sweep_fails"] == 2


@pytest.mark.parametrize("failing,want", [({"f2p2"}, (2.4, 4.5)), ({"f2p7"}, (1.0, 2.4)),
                                          (set(), (1.0, 4.5))])
def test_the_range_on_either_side(monkeypatch, tmp_path, capsys, failing, want):
    out = sweep_main(monkeypatch, tmp_path, capsys, failing)
    assert (out["range_lo_ghz"], out["range_hi_ghz"]) == want


def test_sweep_fails_counts_every_point_and_no_range_without_the_main_point(monkeypatch, tmp_path,
                                                                              capsys):
    out = sweep_main(monkeypatch, tmp_path, capsys, {"cm1.03_a0.25", "ib14", "f3p0"}, main_ok=0)
    assert out["ok_f2p4"] == 0
    assert out["ok_cm1p03_a0p25"] == 0 and out["ok_ib14u"] == 0 and out["ok_ib26u"] == 1
    assert out["sweep_fails"] == 4
    assert "range_lo_ghz" not in out and "range_hi_ghz" not in out


def test_an_unknown_corner_fails():
    with pytest.raises(ValueError):
        db.corner_of(["tt_hot"])
    assert db.corner_of(["ss_hot"]) is corners.CORNERS["ss_hot"]


def test_flat_level_has_fb200_and_checks_the_ports():
    flat = db.flat_level()
    # fb200 (div3_cmos's aux) is the level's port: it clocks fb50's first divide-by-2
    assert "xd3 vdd_xd3 vss c2 fb fb200 div3_cmos" in flat.lower()
    assert "xt100 vdd_xt100 vss fb200 f100 div2_tspc" in flat.lower()
    old = db.LEVEL.read_text().replace(".subckt fbdiv vdd vss inp inn ib fb fb50 fb200",
                                       ".subckt fbdiv vdd vss inp inn ib fb fb50")
    with pytest.raises(RuntimeError, match="ports"):
        db.flat_level(old)
