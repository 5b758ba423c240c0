"""Tests of athalf/dccsigma.py's parts on inputs with known answers; no ngspice run."""
import math

import numpy as np
import pytest

from athalf import dccsigma

CELLS = """.subckt other a b
XMz a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other
.subckt dcc_detector vdd vss clk errp errn ib en
XMswa a ga tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436
XMsa a pl vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4
XRfa a errn vss sky130_fd_pr__res_high_po w=0.69 l=4
XCd1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends dcc_detector
"""


def test_devices_are_the_detectors_mosfets_only():
    found = dccsigma.devices(CELLS)
    assert [d["name"] for d in found] == ["XMswa", "XMsa"]
    assert found[0]["g"] == "ga" and found[0]["w"] == 0.84 and found[0]["l"] == 0.15
    assert found[1]["model"] == "sky130_fd_pr__pfet_01v8" and found[1]["l"] == 4.0


def test_devices_fail_without_the_cell_or_sizes():
    with pytest.raises(dccsigma.SigmaError):
        dccsigma.devices(CELLS, "dcc_nothing")
    with pytest.raises(dccsigma.SigmaError):
        dccsigma.devices(CELLS.replace("w=0.84 l=0.15", "w=0.84"))


def test_gate_source_signs():
    # nfet: the gate sees V(ga) - dv (its threshold up by dv)
    text = dccsigma.with_gate_source(CELLS, "XMswa", 0.005)
    assert "XMswa a gdvt_xmswa tail vss" in text
    assert "Vdvt_XMswa ga gdvt_xmswa dc 0.005" in text
    # pfet: the gate sees V(pl) + dv (|Vt| up by dv)
    text = dccsigma.with_gate_source(CELLS, "XMsa", 0.005)
    assert "XMsa a gdvt_xmsa vdd vdd" in text
    assert "Vdvt_XMsa gdvt_xmsa pl dc 0.005" in text
    # only the named device of the named cell changes
    assert "XMz a b vss vss" in text and "XMswa a ga tail vss" in text
    with pytest.raises(dccsigma.SigmaError):
        dccsigma.with_gate_source(CELLS, "XMz", 0.005)


@pytest.mark.parametrize("slope", [-0.4e-6, 0.3e-6])
def test_zero_duty_known_answer(slope):
    d = np.array([0.4652, 0.4960, 0.5268])
    assert dccsigma.zero_duty(d, slope * 100 * (d - 0.5027)) == pytest.approx(0.5027, abs=1e-9)
    # the points in the other order give the same
    assert dccsigma.zero_duty(d[::-1], (slope * 100 * (d - 0.5027))[::-1]) == pytest.approx(0.5027)


def test_zero_duty_refuses_garbled_points():
    with pytest.raises(dccsigma.SigmaError):
        dccsigma.zero_duty([0.5], [1e-6])
    with pytest.raises(dccsigma.SigmaError):
        dccsigma.zero_duty([0.47, 0.5, 0.53], [1e-6, 1e-6, 1e-6])         # flat
    with pytest.raises(dccsigma.SigmaError):
        dccsigma.zero_duty([0.47, 0.5, 0.53], [1.0e-6, 1.01e-6, 1.02e-6])  # zero far away
    with pytest.raises(dccsigma.SigmaError):
        dccsigma.zero_duty([0.47, 0.5, 0.53], [1e-6, float("nan"), -1e-6])


def test_sample_sigma_known_answer_and_too_few():
    values = 0.6 + 0.02 * np.array([-1.0, 1.0] * 20)
    assert dccsigma.sample_sigma(values) == pytest.approx(0.02 * math.sqrt(40 / 39))
    with pytest.raises(dccsigma.SigmaError):
        dccsigma.sample_sigma(values[:20])


def test_combine_root_sum_of_squares_largest_first():
    total, shares = dccsigma.combine({"XMswa": 0.03, "XMsa": -0.1}, {"XMswa": 20.0, "XMsa": 1.0})
    assert total == pytest.approx(math.sqrt(0.6 ** 2 + 0.1 ** 2))
    assert shares == [("XMswa", pytest.approx(0.6)), ("XMsa", pytest.approx(0.1))]
    total2, shares2 = dccsigma.combine({"XMsa": -0.1, "XMswa": 0.03}, {"XMsa": 1.0, "XMswa": 20.0})
    assert total2 == pytest.approx(total) and shares2[0][0] == "XMswa"
    with pytest.raises(dccsigma.SigmaError):
        dccsigma.combine({"XMswa": 0.03}, {"XMsa": 1.0})
    with pytest.raises(dccsigma.SigmaError):
        dccsigma.combine({}, {})
