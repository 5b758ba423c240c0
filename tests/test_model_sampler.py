"""The model's lock sampler (the twin in models/athalf_model.spice) on a staircase of known
offsets: its thresholds must be m_tau_lag and m_tau_lead, each on its own side."""
import re
import shutil

import numpy as np
import pytest

from athalf import behaviour, blockparams, ngspice, pumpbench
from athalf.corners import ROOT

MODELS = ("m_adc_half", "m_dff", "m_and", "m_rst", "m_dac_pfd", "m_hi", "m_lo", "m_lag", "m_lead")
STEP = 5e-12
OFFSETS = [k * STEP for k in range(-30, 31)]


def twin_lines():
    """The model's .model cards that the PFD and the twin use, and their instance lines (the
    PFD's and the sampler's, the analog output left out: pok is read as the digital dpok)."""
    text = (ROOT / "models/athalf_model.spice").read_text()
    body = text.split(".subckt athalf_model", 1)[1]
    cards = [l for l in body.split("\n") if l.startswith(".model ") and l.split()[1] in MODELS]
    assert len(cards) == len(MODELS)
    pfd = body.split("* ---- PFD", 1)[1].split("* ---- pump", 1)[0]
    lines = [l for l in pfd.split("\n") if l and not l.startswith("*")
             and not l.startswith(".model") and l.split()[0] not in ("Npok", "Rpok", "Apokd", "Aud")]
    return cards + lines


def run_twin(folder, lag, lead, tck=20e-12):
    ref = 1e-9 + 5e-9 * np.arange(len(OFFSETS) + 2)
    fb = ref + np.concatenate([[0.0, 0.0], OFFSETS])
    deck = ["* the model's lock sampler on a staircase",
            f".param m_tck={tck} m_trst=150e-12 m_tpulse=20e-12 m_tau_lag={lag} m_tau_lead={lead}",
            f"vref ref 0 pwl({pumpbench.clock_pwl(ref, 1.0, edge=5e-12)})",
            f"vfb fb 0 pwl({pumpbench.clock_pwl(fb, 1.0, edge=5e-12)})",
            "Aref [ref] [dref] m_adc_half", "Afb [fb] [dfb] m_adc_half", *twin_lines(),
            f".tran 10p {ref[-1] + 3e-9:.6e}", ".control", "run", "eprint dpok > pok.txt", ".endc", ".end", ""]
    ngspice.run("\n".join(deck), folder, "twin")
    up = behaviour.event_edges(folder / "pok.txt", "1")
    down = behaviour.event_edges(folder / "pok.txt", "0")
    at = ref[2:] + 2.5e-9
    # pok at each reading: high when its last event before it is a rise
    last_up = np.array([up[up < t].max() if np.any(up < t) else -1 for t in at])
    last_down = np.array([down[down < t].max() if np.any(down < t) else -1 for t in at])
    return (last_up > last_down).astype(float)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_the_twin_flips_at_its_own_thresholds_on_each_side(tmp_path):
    # unequal thresholds: lag 62 ps, lead 33 ps; read on a 5 ps staircase
    levels = run_twin(tmp_path / "a", 62e-12, 33e-12)
    lag, lead = blockparams.sampler_thresholds(OFFSETS, levels, 1.0)
    assert lag == pytest.approx(62.5e-12) and lead == pytest.approx(32.5e-12)
    # the other order: the sides follow their own parameters
    levels = run_twin(tmp_path / "b", 33e-12, 62e-12)
    lag, lead = blockparams.sampler_thresholds(OFFSETS, levels, 1.0)
    assert lag == pytest.approx(32.5e-12) and lead == pytest.approx(62.5e-12)
    # the PFD's own clock delay m_tck does not move them
    levels = run_twin(tmp_path / "c", 62e-12, 33e-12, tck=40e-12)
    assert blockparams.sampler_thresholds(OFFSETS, levels, 1.0) == pytest.approx((62.5e-12, 32.5e-12))


def test_model_params_take_the_measured_thresholds():
    from tests.test_behaviour import measured_model
    text = behaviour.model_params(measured_model(tau_lag_s=61e-12, tau_lead_s=47e-12))
    assert float(re.search(r"m_tau_lag=([-+0-9.eE]+)", text)[1]) == pytest.approx(61e-12)
    assert float(re.search(r"m_tau_lead=([-+0-9.eE]+)", text)[1]) == pytest.approx(47e-12)
