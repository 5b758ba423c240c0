"""The pump and PFD bench's measurements (athalf/pumpbench.py)."""
import numpy as np
import pytest

from athalf import pumpbench as pb


def _square(t, start, width, level):
    return np.where((t >= start) & (t < start + width), level, 0.0)


def test_charge_per_cycle_known_pulse():
    t = np.linspace(0, 20e-9, 200001)
    period = 5e-9
    i = sum(_square(t, k * period + 1e-9, 50e-12, 100e-6) for k in range(4))
    q = pb.charge_per_cycle(t, i, [0.5e-9, 5.5e-9, 10.5e-9], period)
    assert q == pytest.approx(5e-15, rel=1e-3, abs=0)
    assert pb.charge_per_cycle(t, -i, [0.5e-9], period) == pytest.approx(-5e-15, rel=1e-3, abs=0)
    assert not q == pytest.approx(10e-15, rel=0.3, abs=0)


def test_charge_per_cycle_is_exact_on_a_coarse_ramp():
    # a triangle of 100 uA peak, 100 ps at its base, sampled only at its corners: 5 fC
    t = np.array([0, 1e-9, 1.05e-9, 1.1e-9, 6e-9])
    i = np.array([0, 0, 100e-6, 0, 0])
    assert pb.charge_per_cycle(t, i, [0.5e-9], 5e-9) == pytest.approx(5e-15, rel=1e-9, abs=0)


def test_charge_per_cycle_garbled():
    t = np.linspace(0, 5e-9, 11)
    with pytest.raises(pb.BenchError):
        pb.charge_per_cycle(t, np.zeros(11), [1e-9], 5e-9)        # window past the end
    with pytest.raises(pb.BenchError):
        pb.charge_per_cycle(t, np.full(11, np.nan), [0.0], 4e-9)  # NaN
    with pytest.raises(pb.BenchError):
        pb.charge_per_cycle(t[::-1], np.zeros(11), [0.0], 4e-9)   # time falling


def test_pulse_widths_and_clock_edges():
    t = np.linspace(0, 10e-9, 100001)
    v = _square(t, 2e-9, 137e-12, 1.8) + _square(t, 7e-9, 137e-12, 1.8)
    w = pb.pulse_widths(t, v, 0.9, 0, 10e-9)
    assert w == pytest.approx([137e-12, 137e-12], abs=0.2e-12, rel=0)
    with pytest.raises(pb.BenchError):
        pb.pulse_widths(t, np.zeros_like(t), 0.9, 0, 10e-9)
    # the PWL clock crosses mid-supply at the asked edges
    pairs = np.array(pb.clock_pwl([1e-9, 6e-9], 1.8).split(), dtype=float).reshape(-1, 2)
    rise = pb.waves.crossings(pairs[:, 0], pairs[:, 1], 0.9, "rise")
    assert rise == pytest.approx([1e-9, 6e-9], abs=1e-15, rel=0)
    with pytest.raises(pb.BenchError):
        pb.clock_pwl([6e-9, 1e-9], 1.8)


def test_zero_crossing_and_worst():
    x = np.array([-20e-12, -10e-12, 0, 10e-12, 20e-12])
    assert pb.zero_crossing(x, 2 * x - 6e-12) == pytest.approx(3e-12, rel=1e-9, abs=0)
    assert pb.zero_crossing(x, -(2 * x - 6e-12)) == pytest.approx(3e-12, rel=1e-9, abs=0)
    with pytest.raises(pb.BenchError):
        pb.zero_crossing(x, x * 0 + 1)
    assert pb.worst([0.1, -0.5, 0.3]) == 1
    assert pb.worst([-0.1, 0.5, -0.3]) == 1
    assert pb.worst([0.5, 0.1]) == 0 and pb.worst([0.1, 0.5]) == 1
    with pytest.raises(pb.BenchError):
        pb.worst([])


def test_fill_puts_values_in_once_and_refuses_gaps():
    deck = pb.fill("cp.sp", HEADER="* models @VDD@", NETLIST="* cells", VDD=1.71, IB=2e-5, TRIM="op")
    assert "* models @VDD@" in deck          # inserted text is not rescanned
    assert "Vdd vdd 0 1.71" in deck and "Ibu ibu 0 2e-05" in deck
    with pytest.raises(pb.BenchError):
        pb.fill("cp.sp", HEADER="", NETLIST="", VDD=1.8, IB=2e-5)            # TRIM missing
    with pytest.raises(pb.BenchError):
        pb.fill("cp.sp", HEADER="", NETLIST="", VDD=1.8, IB=2e-5, TRIM="", X=1)  # no such marker
