"""Tests of athalf/biassigma.py's parts on inputs with known answers; no ngspice run."""
import math

import pytest

from athalf import biassigma as bs

PORTS = "vdd vss en ib_cp ib_vco ib_cml ib_dcc ib_cmp ib_det"
BIAS = f""".subckt other a b
XMz a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other
.subckt bias {PORTS}
Xm1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1
Xm4 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8
+ w=16 l=2 nf=2
Xr1 ns vss vss sky130_fd_pr__res_high_po w=1.41 l=36.0
.ends bias
"""


def test_sigma_vt_is_the_kits_formula():
    # pfet: plain 5.856 mV um / sqrt(W L): W 8 L 2 gives 5.856 / 4, and a quarter of the
    # area twice that
    assert bs.sigma_vt("sky130_fd_pr__pfet_01v8", 8, 2) == pytest.approx(1.464e-3, rel=1e-9)
    assert bs.sigma_vt("sky130_fd_pr__pfet_01v8", 2, 2) == pytest.approx(2.928e-3, rel=1e-9)
    # nfet: with the size factor; W 0.42 L 0.15 is about 55 mV (the kit's own samples,
    # tool-notes), against 13.4 mV from 3.356 mV um alone
    small = bs.sigma_vt("sky130_fd_pr__nfet_01v8", 0.42, 0.15)
    assert small == pytest.approx(55.44e-3, rel=1e-3)
    big = bs.sigma_vt("sky130_fd_pr__nfet_01v8", 20, 4)
    factor = (0.016 + 0.992) * (0.01225 + 0.965) * (0.0007 + 0.999)
    assert big == pytest.approx(3.356e-3 / math.sqrt(80) * factor, rel=1e-9)


@pytest.mark.parametrize("model, w, l", [("sky130_fd_pr__nfet_01v8_lvt", 1, 1),
                                         ("sky130_fd_pr__pfet_01v8", 0, 1),
                                         ("sky130_fd_pr__nfet_01v8", 1, float("nan"))])
def test_sigma_vt_refuses_an_unknown_model_or_size(model, w, l):
    with pytest.raises(bs.SigmaError):
        bs.sigma_vt(model, w, l)


def test_gated_puts_each_gate_behind_its_own_source_with_the_threshold_sign():
    lines, devices = bs.gated(BIAS)
    assert [d["name"] for d in devices] == ["Xm1", "Xm4"]           # not the resistor
    text = "\n".join(lines)
    assert "Xm1 n1 gdvt_xm1 vss vss" in text
    assert "Vdvt_Xm1 n1 gdvt_xm1 dc 0" in text                     # nfet: gate sees V(n1) - dv
    assert "Vdvt_Xm4 gdvt_xm4 p1 dc 0\n" in text                   # pfet: gate sees V(p1) + dv
    assert "Xm4 p1 gdvt_xm4 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2" in text  # joined
    assert "XMz" not in text                                        # the other cell left out
    assert ".subckt" not in text.lower()                            # flattened


@pytest.mark.parametrize("text", ["", BIAS.replace(".subckt bias", ".subckt biasx"),
                                  BIAS.replace(PORTS, "vdd vss en ib_cp")])
def test_a_netlist_without_the_bias_ports_is_refused(text):
    with pytest.raises(bs.SigmaError):
        bs.deck("* header", text)


def found_for(base, moves):
    """Printed figures: base currents BASE {port: A} and, for device k, MOVES[k] = {port: (up,
    down)} in A."""
    found = {f"b_{p}": base[p] for p in bs.PORTS}
    for k, move in enumerate(moves):
        for p in bs.PORTS:
            up, down = move.get(p, (base[p], base[p]))
            found[f"s{k}u_{p}"], found[f"s{k}d_{p}"] = up, down
    return found


DEVICES = [{"name": "Xa"}, {"name": "Xb"}]
BASE = {p: (100e-6 if p == "vco" else 20e-6) for p in bs.PORTS}


def test_sensitivity_is_percent_per_mv_with_its_sign():
    # Xa: ib_cp +-0.2 uA for +-1 mV: 1 %/mV; Xb: ib_vco down 0.5 uA for +1 mV: -0.5 %/mV
    found = found_for(BASE, [{"cp": (20.2e-6, 19.8e-6)}, {"vco": (99.5e-6, 100.5e-6)}])
    base, sens = bs.sensitivities(found, DEVICES, dv=0.001)
    assert base["cp"] == 20e-6
    assert sens["cp"]["Xa"] == pytest.approx(1.0) and sens["cp"]["Xb"] == 0
    assert sens["vco"]["Xb"] == pytest.approx(-0.5) and sens["vco"]["Xa"] == 0


def test_sensitivity_refuses_a_missing_figure_or_a_dead_port():
    found = found_for(BASE, [{}, {}])
    del found["s1d_det"]
    with pytest.raises(bs.SigmaError):
        bs.sensitivities(found, DEVICES)
    found = found_for({**BASE, "cml": 0.0}, [{}, {}])
    with pytest.raises(bs.SigmaError):
        bs.sensitivities(found, DEVICES)


def test_the_hold_deck_holds_every_port_at_each_voltage_in_turn():
    text = bs.hold_deck("* header", BIAS, holds=(0.2, 0.6))
    for p in bs.PORTS:
        assert f"vh_{p} ib_{p} 0 0.2" in text
        assert f"alter vh_{p} dc = 0.2" in text and f"alter vh_{p} dc = 0.6" in text
        assert f"let h1_{p} = -i(vh_{p})" in text
    assert text.index("dc = 0.2") < text.index("dc = 0.6")


def test_held_reads_each_port_at_each_voltage_and_refuses_a_gap():
    found = {f"h{k}_{p}": (k + 1) * 1e-6 for k in range(3) for p in bs.PORTS}
    got = bs.held(found)
    assert got["det"] == [1e-6, 2e-6, 3e-6]
    for bad in ({k: v for k, v in found.items() if k != "h2_cp"}, {**found, "h0_vco": -1e-6}):
        with pytest.raises(bs.SigmaError):
            bs.held(bad)


def test_a_missing_netlist_fails_with_an_error_line(tmp_path, capsys):
    assert bs.guarded(["--block", str(tmp_path / "none.spice")]) == 1
    assert capsys.readouterr().out.startswith("Error")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt bias vdd vss\n.ends bias\n")
    assert bs.guarded(["--block", str(garbled)]) == 1
