"""The bias bench's measurements (athalf/biasbench.py) on synthetic currents with known answers.

No ngspice: settle_time and the figures of one run's data (figures, ramp_figures) are fed
numpy arrays laid out as benches/bias.sp writes them (32 columns: x1..x4 each six port
currents and a supply current, then v(a1cp) v(a1vco) v(x1.su) v(sup)).
"""
import math

import numpy as np
import pytest

from athalf import biasbench as bb

FAILS = (ValueError, bb.BenchError)


# ---------------------------------------------------------------- settle_time

T = np.linspace(0, 6e-6, 3001)              # the bench's 2 ns step
DT = T[1] - T[0]


def rise(t, final, tau, t0=0.0):
    """A current rising from 0 at T0 to FINAL with time constant TAU."""
    return final * (1 - np.exp(-np.maximum(t - t0, 0) / tau))


@pytest.mark.parametrize("sign", [+1, -1])
def test_settle_time_of_an_exponential_is_tau_ln10(sign):
    tau = 0.2e-6
    i = sign * rise(T, 20e-6, tau)
    got = bb.settle_time(T, i)
    # |i - final| <= 10% of final from tau ln 10 (the final sample is 30 tau on: e^-30 is nothing)
    assert tau * math.log(10) <= got <= tau * math.log(10) + DT


def test_settle_band_is_ten_percent_of_final():
    # a step to 10 uA with one excursion at 2 us of 15% (outside the band) and one at 3 us
    # of 8% (inside it): settled just after 2 us, neither a 5% nor a 20% band
    i = np.full_like(T, 10e-6)
    i[T < 0.5e-6] = 0.0
    i[np.abs(T - 2e-6) < 1e-9] = 11.5e-6
    i[np.abs(T - 3e-6) < 1e-9] = 10.8e-6
    assert bb.settle_time(T, i) == pytest.approx(2e-6 + DT, abs=1e-12)


@pytest.mark.parametrize("early, late", [(0.5, 0.2), (0.2, 0.5)])
def test_settle_time_follows_the_last_excursion_whatever_its_size(early, late):
    # two excursions beyond the band, at 1 us and at 2.5 us, in both orders of size
    i = np.full_like(T, 20e-6)
    i[np.abs(T - 1e-6) < 1e-9] = 20e-6 * (1 + early)
    i[np.abs(T - 2.5e-6) < 1e-9] = 20e-6 * (1 - late)
    assert bb.settle_time(T, i) == pytest.approx(2.5e-6 + DT, abs=1e-12)


def test_settle_time_ignores_what_comes_before_start():
    i = rise(T, 20e-6, 0.1e-6)
    i[np.abs(T - 2e-6) < 1e-9] = 0.0              # a drop at 2 us
    assert bb.settle_time(T, i) == pytest.approx(2e-6 + DT, abs=1e-12)
    # from 3 us it is settled from the start
    assert bb.settle_time(T, i, start=3e-6) == pytest.approx(3e-6, abs=1e-12)
    # enable: zero until 3 us, then a rise of tau 0.1 us: settled tau ln 10 after 3 us
    j = rise(T, 20e-6, 0.1e-6, t0=3e-6)
    got = bb.settle_time(T, j, start=3e-6)
    assert 3e-6 + 0.1e-6 * math.log(10) <= got <= 3e-6 + 0.1e-6 * math.log(10) + DT


def test_a_current_still_moving_at_the_end_has_not_settled():
    # a ramp from 3 us to the end of the run: within 10% of its last value only from 5.7 us,
    # the last 5% of the run; it has not been seen to stay, so no settling time
    i = 20e-6 * np.clip((T - 3e-6) / 3e-6, 0, 1)
    assert bb.settle_time(T, i) is None
    # and a start after the record: no settling time either
    assert bb.settle_time(T, rise(T, 20e-6, 0.1e-6), start=7e-6) is None


@pytest.mark.parametrize("garble", ["empty", "nan", "nan_final", "mismatch", "zero_final"])
def test_settle_time_refuses_a_garbled_current(garble):
    t, i = T, rise(T, 20e-6, 0.2e-6)
    if garble == "empty":
        t, i = np.array([]), np.array([])
    elif garble == "nan":
        i[1000] = np.nan
    elif garble == "nan_final":
        i[-1] = np.nan
    elif garble == "mismatch":
        i = i[:-3]
    elif garble == "zero_final":            # a dead port: no band to settle into
        i = np.zeros_like(T)
    with pytest.raises(FAILS):
        bb.settle_time(t, i)


# ---------------------------------------------------------------- one run's figures

TAUS = [0.10e-6, 0.12e-6, 0.14e-6, 0.16e-6, 0.18e-6, 0.30e-6]   # x1 start-up, port by port


def bench_data(taus=TAUS, enable_taus=TAUS, final=None, slope=0.06e-6, leak=(2e-9,) * 6,
               supply=300e-6, su=0.02):
    """Columns of a healthy run: x1 currents (negative, as the meters read them) rising with
    TAUS, x2 currents stepping up by SLOPE at 4 us, x3 leaks LEAK, x4 rising with ENABLE_TAUS
    from 3 us."""
    final = final or bb.NOMINAL
    cols = []
    for port, tau in zip(bb.PORTS, taus):                       # x1
        cols.append(-rise(T, final[port], tau))
    cols.append(np.full_like(T, supply))
    for port in bb.PORTS:                                       # x2
        cols.append(np.where(T < bb.T_STEP + 5e-9, bb.NOMINAL[port], bb.NOMINAL[port] + slope))
    cols.append(np.full_like(T, supply))
    for port, off in zip(bb.PORTS, leak):                       # x3
        cols.append(np.full_like(T, off))
    cols.append(np.full_like(T, 1e-9))
    for port, tau in zip(bb.PORTS, enable_taus):                # x4
        cols.append(-rise(T, final[port], tau, t0=bb.T_ENABLE))
    cols.append(np.where(T < bb.T_ENABLE, 0.0, supply))
    cols += [np.full_like(T, 1.2), np.full_like(T, 1.1), np.full_like(T, su), np.full_like(T, 1.8)]
    assert len(cols) == 32
    return T, cols


def slowest(taus, window=6e-6):
    """When the slowest of rises of TAUS, over WINDOW, comes within 10% of its last value:
    e^(-t/tau) - e^(-W/tau) = 0.1 (1 - e^(-W/tau)), about tau ln 10."""
    tau = max(taus)
    end = math.exp(-window / tau)
    return -tau * math.log(0.1 * (1 - end) + end)


def test_figures_of_a_healthy_run():
    fig, errors = bb.figures(*bench_data(), vdd=1.71)
    assert errors == []
    for port in bb.PORTS:
        assert fig[f"ib_{port}_ua"] == pytest.approx(bb.NOMINAL[port] * 1e6, rel=1e-6)
        assert fig[f"ib_{port}_06_ua"] == pytest.approx(bb.NOMINAL[port] * 1e6, rel=1e-9)
        assert fig[f"ib_{port}_12_ua"] == pytest.approx(bb.NOMINAL[port] * 1e6 + 0.06, rel=1e-9)
        # 0.6 V over 0.06 uA: 10 Mohm
        assert fig[f"rout_{port}_mohm"] == pytest.approx(10.0, rel=1e-6)
        assert fig[f"off_{port}_na"] == pytest.approx(2.0, rel=1e-9)
    assert fig["supply_ua"] == pytest.approx(300.0)
    assert fig["power_uw"] == pytest.approx(300.0 * 1.71)      # the corner's vdd, not 1.8
    assert fig["supply_06_ua"] == pytest.approx(300.0)
    assert fig["off_supply_na"] == pytest.approx(1.0)
    assert fig["startup_su_v"] == pytest.approx(0.02)
    assert slowest(TAUS) * 1e6 <= fig["startup_us"] <= (slowest(TAUS) + DT) * 1e6
    assert slowest(TAUS, 3e-6) * 1e6 <= fig["enable_us"] <= (slowest(TAUS, 3e-6) + DT) * 1e6


@pytest.mark.parametrize("order", [+1, -1])
def test_startup_and_enable_are_the_slowest_port(order):
    # the slowest port first or last: the figure is the slowest of six, not the first or last
    taus = TAUS[::order]
    enable = [0.05e-6, 0.4e-6, 0.1e-6, 0.1e-6, 0.1e-6, 0.1e-6][::order]
    fig, errors = bb.figures(*bench_data(taus, enable), vdd=1.8)
    assert errors == []
    assert slowest(taus) * 1e6 <= fig["startup_us"] <= (slowest(taus) + DT) * 1e6
    assert slowest(enable, 3e-6) * 1e6 <= fig["enable_us"] <= (slowest(enable, 3e-6) + DT) * 1e6


@pytest.mark.parametrize("port", ["cp", "vco", "det"])
@pytest.mark.parametrize("factor", [0.65, 1.35])
def test_a_current_more_than_30_percent_off_is_an_error(port, factor):
    final = dict(bb.NOMINAL, **{port: bb.NOMINAL[port] * factor})
    fig, errors = bb.figures(*bench_data(final=final), vdd=1.8)
    assert fig[f"ib_{port}_ua"] == pytest.approx(bb.NOMINAL[port] * factor * 1e6, rel=1e-6)
    assert any(e.startswith(f"ib_{port} is") for e in errors)
    # 25% off is within the spread
    final = dict(bb.NOMINAL, **{port: bb.NOMINAL[port] * (1 + (factor - 1) * 25 / 35)})
    assert bb.figures(*bench_data(final=final), vdd=1.8)[1] == []


def test_a_current_that_falls_with_voltage_has_no_output_resistance():
    fig, errors = bb.figures(*bench_data(slope=-0.06e-6), vdd=1.8)
    assert not any(k.startswith("rout_") for k in fig)
    assert len([e for e in errors if "not above" in e]) == 6


@pytest.mark.parametrize("sign", [+1, -1])
def test_a_shutdown_leak_of_10_na_or_more_is_an_error(sign):
    leak = (2e-9, 2e-9, sign * 12e-9, 2e-9, 2e-9, 2e-9)
    fig, errors = bb.figures(*bench_data(leak=leak), vdd=1.8)
    assert fig["off_cml_na"] == pytest.approx(12.0)
    assert [e for e in errors if "en low" in e] == ["ib_cml with en low is 12.00 nA, not under 10 nA"]


def test_a_port_that_never_settles_at_start_up_is_an_error():
    t, cols = bench_data()
    cols[3] = -20e-6 * np.clip((t - 2e-6) / 4e-6, 0, 1)   # ib_dcc still ramping at the end
    fig, errors = bb.figures(t, cols, vdd=1.8)
    assert "startup_us" not in fig
    assert "ib_dcc did not settle within 10% at start-up" in errors


def test_a_current_before_enable_is_an_error():
    t, cols = bench_data()
    cols[21 + 1] = cols[21 + 1] - 50e-9              # x4 ib_vco: 50 nA before en rises
    _, errors = bb.figures(t, cols, vdd=1.8)
    assert any(e.startswith("ib_vco flows before en rises") for e in errors)


@pytest.mark.parametrize("garble", ["columns", "nan", "short_record", "length"])
def test_figures_refuse_garbled_data(garble):
    t, cols = bench_data()
    if garble == "columns":
        cols = cols[:31]
    elif garble == "nan":
        cols[9] = cols[9].copy()
        cols[9][-1] = np.nan                          # x2 ib_cml at 1.2 V
    elif garble == "short_record":                    # ends before the 1.2 V step
        keep = t < 3.5e-6
        t, cols = t[keep], [c[keep] for c in cols]
    elif garble == "length":
        cols[20] = cols[20][:-1]
    with pytest.raises(FAILS):
        bb.figures(t, cols, vdd=1.8)


def test_ramp_figures():
    t, cols = bench_data()
    fig, errors = bb.ramp_figures(t, cols, "10u")
    assert errors == []
    assert slowest(TAUS) * 1e6 <= fig["startup_us_ramp_10u"] <= (slowest(TAUS) + DT) * 1e6
    assert fig["ib_vco_ua_ramp_10u"] == pytest.approx(100.0, rel=1e-6)
    final = dict(bb.NOMINAL, vco=50e-6)
    fig, errors = bb.ramp_figures(*bench_data(final=final), "10u")
    assert errors == ["ib_vco did not start with a 10us supply ramp"]
    assert "startup_us_ramp_10u" not in fig
    with pytest.raises(FAILS):
        bb.ramp_figures(t, cols[:20], "10u")


# ---------------------------------------------------------------- the netlist it runs

def test_the_deck_carries_the_block_it_is_given(tmp_path):
    other = tmp_path / "bias.spice"
    other.write_text("* extracted\n.subckt bias vdd vss en a b c d e f\nX9 a b vss vss "
                     "sky130_fd_pr__nfet_01v8 w=5 l=4\n.ends bias\n")
    text = bb.deck("tt", block=other)
    assert "X9 a b vss vss" in text
    assert "Xmvco" not in text                      # not blocks/bias.spice
    assert "Xmvco" in bb.deck("tt")                 # the default is the schematic


def test_a_missing_or_foreign_block_is_refused(tmp_path):
    with pytest.raises(bb.BenchError):
        bb.deck("tt", block=tmp_path / "none.spice")
    foreign = tmp_path / "cp.spice"
    foreign.write_text(".subckt biasx vdd vss\n.ends biasx\n")
    with pytest.raises(bb.BenchError):
        bb.deck("tt", block=foreign)
