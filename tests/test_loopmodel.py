"""The loop equations (athalf/loopmodel.py) against answers worked by hand."""
import math

import numpy as np
import pytest

from athalf import loopmodel as lm

ICP, KVCO, N, FC = 100e-6, 150e6, 12, 4.5e6


def test_sizing_matches_hand_values():
    # For ratios 4 and 4: |1 + j4| / |1 + j/4| = 4, so Ct = 4 Icp Kvco / (N wc^2),
    # C2 = Ct/16, C1 = 15 Ct/16 and R = 4 / (wc C1).
    wc = 2 * math.pi * FC
    ct = 4 * ICP * KVCO / (N * wc ** 2)
    r, c1, c2 = lm.size(ICP, KVCO, N, FC)
    assert ct == pytest.approx(6.2541e-12, rel=1e-4, abs=0)
    assert c1 == pytest.approx(ct * 15 / 16, rel=1e-9, abs=0)
    assert c2 == pytest.approx(ct / 16, rel=1e-9, abs=0)
    assert r == pytest.approx(4 / (wc * c1), rel=1e-9, abs=0)
    assert r == pytest.approx(24127, rel=1e-3, abs=0)


def test_sized_loop_has_unity_gain_at_fc_and_known_margin():
    r, c1, c2 = lm.size(ICP, KVCO, N, FC)
    assert abs(lm.open_loop(FC, ICP, KVCO, N, r, c1, c2)) == pytest.approx(1, rel=1e-9, abs=0)
    assert lm.unity_gain_frequency(ICP, KVCO, N, r, c1, c2) == pytest.approx(FC, rel=1e-6, abs=0)
    pm = math.degrees(math.atan(4) - math.atan(0.25))
    assert pm == pytest.approx(61.93, abs=0.01)
    assert lm.phase_margin(ICP, KVCO, N, r, c1, c2) == pytest.approx(pm, abs=1e-6)


def test_zero_and_pole_land_where_asked():
    r, c1, c2 = lm.size(ICP, KVCO, N, FC, zero_ratio=5, pole_ratio=3)
    assert 1 / (2 * math.pi * r * c1) == pytest.approx(FC / 5, rel=1e-9, abs=0)
    assert (c1 + c2) / (2 * math.pi * r * c1 * c2) == pytest.approx(FC * 3, rel=1e-9, abs=0)
    pm = math.degrees(math.atan(5) - math.atan(1 / 3))
    assert lm.phase_margin(ICP, KVCO, N, r, c1, c2) == pytest.approx(pm, abs=1e-6)


def test_open_loop_gain_by_hand_catches_factor_of_two():
    # R = 10 k, C1 = 10 p, C2 = 1 p at 1 MHz, worked out directly
    r, c1, c2, f = 10e3, 10e-12, 1e-12, 1e6
    s = 2j * math.pi * f
    z = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    hand = ICP / (2 * math.pi) * z * 2 * math.pi * KVCO / (s * N)
    got = lm.open_loop(f, ICP, KVCO, N, r, c1, c2)
    assert got == pytest.approx(hand, rel=1e-12, abs=0)
    assert abs(got) == pytest.approx(abs(hand), rel=0.01, abs=0)
    assert not abs(got) == pytest.approx(2 * abs(hand), rel=0.3, abs=0)
    # doubling the current doubles the gain
    assert abs(lm.open_loop(f, 2 * ICP, KVCO, N, r, c1, c2)) == pytest.approx(2 * abs(got), rel=1e-9)


def test_second_order_bandwidth():
    # With C2 negligible the loop is second order: wn^2 = Icp Kvco / (N C1),
    # 2 zeta wn = Icp Kvco R / N, and the -3 dB point of (2 zeta wn s + wn^2) /
    # (s^2 + 2 zeta wn s + wn^2) is wn sqrt(1 + 2 z^2 + sqrt((1 + 2 z^2)^2 + 1)).
    c1 = 10e-12
    wn = math.sqrt(ICP * KVCO / (N * c1))
    zeta = 0.8
    r = 2 * zeta * wn * N / (ICP * KVCO)
    a = 1 + 2 * zeta ** 2
    f3 = wn * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)
    assert lm.bandwidth_3db(ICP, KVCO, N, r, c1, c1 * 1e-7) == pytest.approx(f3, rel=1e-4, abs=0)
    # and the closed loop's DC gain is N
    assert abs(lm.closed_loop(1.0, ICP, KVCO, N, r, c1, c1 * 1e-7)) == pytest.approx(N, rel=1e-6, abs=0)


def test_sizing_for_bandwidth():
    r, c1, c2, fc = lm.size_for_bandwidth(ICP, KVCO, N, 4.5e6)
    assert lm.bandwidth_3db(ICP, KVCO, N, r, c1, c2) == pytest.approx(4.5e6, rel=1e-6, abs=0)
    assert lm.unity_gain_frequency(ICP, KVCO, N, r, c1, c2) == pytest.approx(fc, rel=1e-6, abs=0)
    assert 1.4 < 4.5e6 / fc < 1.7


def test_step_response_settles_to_n():
    r, c1, c2 = lm.size(ICP, KVCO, N, FC)
    t, y = lm.step_response(ICP, KVCO, N, r, c1, c2)
    assert y[0] == pytest.approx(0, abs=1e-9)
    assert y[-1] == pytest.approx(N, rel=0.01, abs=0)
    assert 1.1 * N < y.max() < 1.5 * N  # type-II overshoot from the zero


@pytest.mark.parametrize("bad", [-100e-6, 0.0, float("nan"), float("inf"), "100u", None])
def test_garbled_current_raises(bad):
    with pytest.raises(lm.LoopError):
        lm.size(bad, KVCO, N, FC)


def test_garbled_filter_raises():
    with pytest.raises(lm.LoopError):
        lm.open_loop(1e6, ICP, KVCO, N, -1.0, 1e-12, 1e-13)
    with pytest.raises(lm.LoopError):
        lm.size(ICP, KVCO, N, FC, zero_ratio=0.5, pole_ratio=0.5)


def test_command_prints_figures(capsys):
    assert lm.main(["--icp", "100e-6", "--kvco", "150e6", "--n", "12", "--fc", "4.5e6"]) == 0
    out = capsys.readouterr().out
    found = dict(line.split(" = ") for line in out.strip().split("\n"))
    assert set(found) == {"r", "c1", "c2", "fc", "pm", "f3db"}
    assert float(found["pm"]) == pytest.approx(61.93, abs=0.01)
    assert lm.main(["--icp=-1e-6", "--kvco", "150e6", "--n", "12", "--fc", "4.5e6"]) == 1
    assert capsys.readouterr().out.startswith("Error")
