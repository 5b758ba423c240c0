"""Tests of athalf/fits.py (the fits that the block measurements and the behavioural loop
share) on inputs with known answers; no ngspice run."""
import numpy as np
import pytest

from athalf import blockparams, behaviour, corners, fits, loopmodel


def test_quadratic_through_three_points():
    v = np.array([0.40, 0.85, 1.30])
    x = v - 0.85
    a, b, c = fits.quadratic(v, 2.4e9 + 180e6 * x - 40e6 * x * x)
    assert (a, b, c) == pytest.approx((2.4e9, 180e6, -40e6), rel=1e-7)
    # the middle point, not the mean, is the origin of x
    v = np.array([0.40, 0.60, 1.30])
    a, b, c = fits.quadratic(v, 1e9 + 1e8 * (v - 0.60))
    assert (a, b) == pytest.approx((1e9, 1e8), rel=1e-9)
    assert c == pytest.approx(0.0, abs=1e-3)


def test_quadratic_least_squares_of_five_points():
    v = np.array([0.4, 0.625, 0.85, 1.075, 1.3])
    x = v - 0.85
    a, b, c = fits.quadratic(v, 1e9 + 1e8 * x + 3e7 * x * x)
    assert (a, b, c) == pytest.approx((1e9, 1e8, 3e7), rel=1e-6)


@pytest.mark.parametrize("v, f", [
    ([0.4, 0.85], [1.0, 2.0]),                      # two points
    ([0.85, 0.4, 1.3], [1.0, 2.0, 3.0]),            # vctrl not rising
    ([0.4, 0.85, 1.3], [1.0, float("nan"), 3.0]),   # a NaN
    ([0.4, 0.85, 1.3], [1.0, 2.0]),                 # unequal lengths
])
def test_quadratic_fails_on_garbled_points(v, f):
    with pytest.raises(fits.FitError):
        fits.quadratic(v, f)
    # the modules above raise their own errors for the same input
    with pytest.raises(blockparams.BlockParamError):
        blockparams.quadratic(v, f)


def test_no_module_above_is_imported_by_fits():
    text = (corners.ROOT / "athalf" / "fits.py").read_text()
    assert "blockparams" not in text.split('"""')[2]
    assert "behaviour" not in text.split('"""')[2]


LF = """* lf: a test cell
.subckt lf vctrl vss
.ends
"""


@pytest.fixture
def root(tmp_path, monkeypatch):
    (tmp_path / "blocks").mkdir()
    (tmp_path / "blocks" / "lf.spice").write_text(LF)
    monkeypatch.setattr(fits, "ROOT", tmp_path)
    return tmp_path


def test_fit_filter_recovers_a_known_filter(root, monkeypatch):
    r, c1, c2 = 11.34e3, 19.16e-12, 1.278e-12
    monkeypatch.setattr(fits.ngspice, "header_text", lambda corner: "* models\n")
    decks = []
    monkeypatch.setattr(fits.ngspice, "run", lambda deck, folder, name: decks.append(deck))
    f = np.logspace(4, 10, 121)
    z = loopmodel.impedance(2j * np.pi * f, r, c1, c2)
    monkeypatch.setattr(fits.ngspice, "read_wrdata", lambda path, n: (f, [z.real, z.imag]))
    got = fits.fit_filter(root, corners.CORNERS["tt"])
    assert got[:3] == pytest.approx((r, c1, c2), rel=1e-6, abs=0)
    assert got[3] < 1e-6
    assert ".ac dec 20 1e4 1e10" in decks[0] and "iac 0 vctrl" in decks[0]
    # a netlist handed in must define lf
    with pytest.raises(fits.FitError):
        fits.fit_filter(root, corners.CORNERS["tt"], cells=".subckt cp a b\n.ends\n")


NOT_FILTERS = {
    # R, C and L in series: inductive at the top of the sweep
    "series-rlc": lambda w: 1e3 + 1 / (1j * w * 10e-12) + 1j * w * 1e-6,
    # a known filter behind 1 kohm: capacitive at both ends, but no R-C-C
    "series-r": lambda w: 1e3 + loopmodel.impedance(1j * w, 11.34e3, 19.16e-12, 1.278e-12),
    # a known filter with its real and imaginary columns swapped
    "swapped": lambda w: 1j * np.conj(loopmodel.impedance(1j * w, 11.34e3, 19.16e-12, 1.278e-12)),
    "nan": lambda w: np.where(w > 1e8, np.nan, 1 / (1j * w * 1e-12)),
}


@pytest.mark.parametrize("name", sorted(NOT_FILTERS))
def test_fit_filter_fails_on_a_network_that_is_no_filter(root, monkeypatch, name):
    monkeypatch.setattr(fits.ngspice, "header_text", lambda corner: "")
    monkeypatch.setattr(fits.ngspice, "run", lambda deck, folder, name: None)
    f = np.logspace(4, 10, 121)
    z = NOT_FILTERS[name](2 * np.pi * f)
    monkeypatch.setattr(fits.ngspice, "read_wrdata", lambda path, n: (f, [z.real, z.imag]))
    with pytest.raises(fits.FitError):
        fits.fit_filter(root, corners.CORNERS["tt"])


def test_band_coefficients_raise_the_behaviour_error_for_a_garbled_table():
    m = {"vctrl_points_v": [0.85, 0.40, 1.30], "band_f_hz": [[2.4e9, 2.3e9, 2.5e9]] * 16}
    with pytest.raises(behaviour.BehaviourError):
        behaviour.band_coefficients(m)
