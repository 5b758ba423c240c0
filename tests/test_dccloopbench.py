"""Tests of athalf/dccloopbench.py's decks (no ngspice run): the step's input duties and the
pole deck's injection, so that a swapped sign or side is caught."""
import math
import re

import pytest

from athalf import dccbench, dccloopbench


def offsets(text, source):
    line = next(l for l in text.split("\n") if l.startswith(f"alter @{source}[pwl]"))
    values = [float(v) for v in re.findall(r"[-+]?\d[\d.e+-]*", line.split("=", 1)[1])]
    return values[1], values[-1]          # before the step and after it


@pytest.mark.parametrize("point", [40, 50, 59])
def test_step_moves_the_input_duty_up_by_one_percent(point):
    amp = 0.68
    text = dccloopbench.step_control(amp, "a", "b", 1.8, point)
    (p0, p1), (n0, n1) = offsets(text, "vofp"), offsets(text, "vofn")
    assert (p0, p1) == pytest.approx((-n0, -n1))
    # benches/dcc.sp: input duty 0.5 + asin(vos / (2 amp)) / pi, vos = vofp - vofn
    duty = lambda vos: 50 + 100 * math.asin(vos / (2 * amp)) / math.pi
    assert duty(p0 - n0) == pytest.approx(point, abs=1e-3)
    assert duty(p1 - n1) == pytest.approx(point + dccloopbench.STEP_PCT, abs=1e-3)
    assert f"{dccloopbench.T_STEP:.9e}" in text
    assert dccloopbench.T_STEP / dccbench.PERIOD == pytest.approx(round(dccloopbench.T_STEP / dccbench.PERIOD))


def test_pole_deck_injects_one_side_at_a_time():
    text = dccloopbench.pole_control("a", "b", 1.8)
    assert "iacpa 0 xdcc.xdet.a dc 0 ac 1" in text
    assert "iacpb 0 xdcc.xdet.b dc 0 ac 0" in text
    first, second = text.split("alter @iacpa[acmag] = 0")
    assert "v(xdcc.errn) / v(xdcc.xdet.a)" in first
    assert "v(xdcc.errp) / v(xdcc.xdet.b)" in second
    assert "alter @ven[dc] = 1.8" in first
