"""The swap-cost runner's deck cuts, MOSFET count and rusage reading (athalf/swapcost.py)."""
from pathlib import Path

import pytest

from athalf import swapcost as sc

CASES = Path(__file__).resolve().parent / "cases"

OLD = """.subckt bias vdd vss en
X0 a en vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X1 a en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends bias
"""
NEW = """* bias, extracted
.subckt bias vdd vss en
X0 a en vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
.ends bias
"""
DECK = f"""loop deck
.subckt inv vdd vss a y
X0 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends inv
{OLD}.subckt athalf vdd vss en y
xb vdd vss en bias
xi vdd vss en y inv
xr y vss sky130_fd_pr__res_high_po w=1 l=2
.ends athalf
.param tstop=1.6u tmax=8p
xdut vdd vss en y athalf
.tran {{tmax}} {{tstop}} 0 {{tmax}}
.param tdel=3n tstop=2u
.end
"""


def test_swap_puts_the_new_bias_in_and_counts_its_mosfets():
    swapped = sc.swap_subckt(DECK, NEW)
    assert "w=2 l=1" in swapped and "w=1 l=1\nX1 a en vdd" not in swapped
    assert sc.deck_mosfets(DECK) == 4 and sc.deck_mosfets(swapped) == 3
    assert sc.swap_subckt(swapped, OLD) == DECK


def test_swap_refuses_a_missing_or_doubled_bias():
    with pytest.raises(sc.SwapError):
        sc.swap_subckt(DECK, "* no subcircuit here\n")
    with pytest.raises(sc.SwapError):
        sc.swap_subckt(DECK, NEW + NEW)
    with pytest.raises(sc.SwapError):
        sc.swap_subckt(DECK.replace(OLD, ""), NEW)


def test_loop_slice_ends_at_30_ns_after_the_bench_params():
    text = sc.loop_slice(DECK)
    lines = text.split("\n")
    assert lines.index(".param tstop=3e-08") > lines.index(".param tdel=3n tstop=2u")
    assert text.endswith(".control\nrun\nrusage all\n.endc\n.end\n") and text.count("\n.end\n") == 1
    with pytest.raises(sc.SwapError):
        sc.loop_slice(DECK.replace(".end\n", ""))
    with pytest.raises(sc.SwapError):
        sc.loop_slice(DECK + ".control\nrun\n.endc\n")
    with pytest.raises(sc.SwapError):
        sc.loop_slice(DECK.replace(".tran", "* no tran"))


DCC = """dcc deck
xbias vdd 0 en bias
.control
alter @vofp[pwl] = [ 0 0 1 0 ]
tran 5p 58n 0 8.3e-12
echo dcc uncorrected point 0 done
rusage traniter tranpoints trantime
delete all
destroy all
alter @vhold[pwl] = [ 0 0 1 0 ]
tran 5p 268n 0 8.3e-12
echo dcc ripple offset 0
resume
echo dcc corrected point 0 done
resume
echo dcc corrected point 1 done
.endc
.end
"""


def test_dcc_point_keeps_the_corrected_run_to_its_first_point():
    text = sc.dcc_point(DCC)
    control = text.split(".control\n")[1]
    assert control.startswith("alter @vhold") and "tran 5p 268n" in control
    assert "58n" not in control and "point 1" not in control
    assert control.endswith("echo dcc corrected point 0 done\nrusage all\n.endc\n.end\n")
    with pytest.raises(sc.SwapError):
        sc.dcc_point(DCC.replace("echo dcc corrected point 0 done\n", ""))
    with pytest.raises(sc.SwapError):
        sc.dcc_point(DCC.replace("destroy all\n", ""))


def test_rusage_reads_the_last_call():
    counts = sc.rusage((CASES / "swapcost_rusage.log").read_text())
    assert counts == {"analysis_s": 58.75, "tran_s": 58.5, "timepoints": 7311, "iterations": 25004,
                      "rejected": 21}


def test_rusage_without_a_count_fails():
    text = (CASES / "swapcost_rusage.log").read_text()
    with pytest.raises(sc.SwapError):
        sc.rusage(text.replace("Transient timepoints", "Transient time points"))
    with pytest.raises(sc.SwapError):
        sc.rusage("")
