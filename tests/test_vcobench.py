"""Short tests of the vco bench's own measurements (athalf/vcobench.py): known
answers, a worst picked in both orders, and missing or garbled inputs that
must fail."""
import numpy as np
import pytest

from athalf import ngspice, vcobench as vb


def write_point(path, f, amp, cm, current, t_stop=20e-9, step=5e-12, grow=False):
    t = np.arange(0, t_stop + step / 2, step)
    a = amp * (t / t_stop if grow else 1.0)
    vp = cm + a * np.sin(2 * np.pi * f * t)
    vn = cm - a * np.sin(2 * np.pi * f * t)
    i = np.full_like(t, current)
    np.savetxt(path, np.column_stack([t, vp, t, vn, t, i]))
    return path


def test_a_known_sine_gives_its_frequency_amplitude_common_mode_and_current(tmp_path):
    path = write_point(tmp_path / "p.dat", 2.4e9, 0.6, 1.0, 2.0e-3)
    f, amp, cm, current = vb.measure(path)
    assert f == pytest.approx(2.4e9, rel=1e-4)
    assert amp == pytest.approx(0.6, rel=1e-3)
    assert cm == pytest.approx(1.0, abs=1e-3)
    assert current == pytest.approx(2.0e-3, rel=1e-6)


def test_a_point_that_did_not_start_fails(tmp_path):
    path = write_point(tmp_path / "p.dat", 2.4e9, 0.02, 1.0, 1e-3)
    with pytest.raises(ngspice.NgspiceError, match="did not start"):
        vb.measure(path)


def test_a_point_still_growing_fails(tmp_path):
    path = write_point(tmp_path / "p.dat", 2.4e9, 0.6, 1.0, 1e-3, grow=True)
    with pytest.raises(ngspice.NgspiceError, match="not settled"):
        vb.measure(path)


def test_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError):
        vb.measure(tmp_path / "none.dat")
    bad = tmp_path / "bad.dat"
    bad.write_text("1 2 3\n4 5 6\n")
    with pytest.raises(ngspice.NgspiceError):
        vb.measure(bad)


def bands(step=40e6, sweep=120e6, top=2.7e9):
    lo = [top - sweep - step * c for c in range(16)]
    hi = [x + sweep for x in lo]
    return lo, hi


def test_band_figures_of_a_known_bank():
    lo, hi = bands()
    bank_low, bank_high, overlap, band, holds = vb.band_figures(lo, hi)
    assert bank_low == pytest.approx(lo[15]) and bank_high == pytest.approx(hi[0])
    assert overlap == pytest.approx(120e6 - 40e6)  # hi(c+1) - lo(c) = sweep - step
    assert holds
    mids = [0.5 * (a + b) for a, b in zip(lo, hi)]
    assert band == int(np.argmin([abs(m - 2.4e9) for m in mids]))


def test_the_least_overlap_is_found_wherever_it_lies_and_a_gap_is_negative():
    for where in (2, 12):
        lo, hi = bands()
        for c in range(where + 1, 16):       # a wider step below `where`: a gap there
            lo[c] -= 200e6
            hi[c] -= 200e6
        _, _, overlap, _, _ = vb.band_figures(lo, hi)
        assert overlap == pytest.approx(120e6 - 40e6 - 200e6)


def test_no_band_holding_240_is_reported():
    lo, hi = bands(top=2.3e9)
    *_, holds = vb.band_figures(lo, hi)
    assert not holds


def test_stand_ins_replace_missing_cells_and_real_cells_are_used():
    text, (div, dcc), bias = vb.periphery(".subckt vco a\n.ends\n")
    assert not div and not dcc and not bias
    assert "Ibias ib 0 100u" in text and "Cgatep outp 0 40f" in text
    text, (div, dcc), bias = vb.periphery(".subckt div2_cml a\n.ends\n.SUBCKT bias b\n.ends\n")
    assert div and not dcc and bias
    assert "Xdiv " in text and "Xbias " in text and "Cgatep outp 0 20f" in text


def test_the_supply_is_read_from_the_header():
    assert vb.supply(".param vdd=1.71\n") == pytest.approx(1.71)
