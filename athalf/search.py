"""The band search of the logic (rtl/athalf_ctrl.sv), as a function of the bands' frequencies.

    search(f_park) -> Result(code, counts, cal_ok)
    nearest(f_park) -> the code whose frequency is nearest 2.40 GHz

F_PARK holds the 16 band codes' oscillator frequencies (Hz) at the park voltage, where hold
keeps vctrl while the logic counts; for search it may also be a function of the code that
gives that code's frequency, which the search then calls for the codes it counts only, once
each, in the order it counts them (the trials, code 0 when no trial keeps its bit): the
rule reads no other code, so its path and result depend on the counted codes' frequencies
alone (athalf.blockparams measures only those, and the band it ends on, at the park
voltage). The logic counts the 200 MHz feedback copy fb200 over
N_WINDOW cycles of its 50 MHz clock: COUNT_NOMINAL = 256 counts at exactly 2.40 GHz, one
count 1/256 = 0.39 % of the frequency. This module applies the logic's own rule to those
frequencies, with the ideal count of each window (window_count: the number of fb200 edges
in a window that starts on one); the logic's windows start at any phase of fb200, so each
of its counts may be one higher than this one's. The rule:

1. Successive approximation over the four bits, most significant first: the trial code is
   the kept bits with the next bit set; a count of COUNT_NOMINAL or more (the band at or
   above 2.40 GHz) keeps the bit. When no trial keeps its bit, a fifth window counts code 0.
   The code found is the highest code whose count is COUNT_NOMINAL or more (or 0).
2. Nearest of two: the code above it (one band lower in frequency) was always the last
   trial that failed (its kept bits with the lowest bit that was not kept set, the bits
   below cleared), so its count is at hand; the code whose count is nearer COUNT_NOMINAL
   is taken, the code found on a tie. No window is added.
3. Judge: the count of the code taken must lie within K_CAL of COUNT_NOMINAL, else the
   calibration can't succeed (cal_fail).

The logic's header (rtl/athalf_ctrl.sv) states the constants' reasons; tests/test_search.py
holds this module to the RTL's localparams.
"""
import math
from dataclasses import dataclass

import numpy as np

F_TARGET = 2.40e9           # Hz: 12 x 200 MHz
N_DIV = 12
F_COUNTED = F_TARGET / N_DIV  # fb200 at lock
F_CLK = 50e6                # the logic's clock
N_WINDOW = 64               # clk cycles in a search window (rtl N_SEARCH)
COUNT_NOMINAL = round(N_WINDOW * F_COUNTED / F_CLK)   # 256 counts at 2.40 GHz
K_CAL = 2                   # counts: |count - COUNT_NOMINAL| that calibration accepts
CODES = 16


class SearchError(ValueError):
    pass


@dataclass(frozen=True)
class Result:
    code: int               # the code the search ends on
    counts: dict            # code -> its window's count, for every code counted
    found: int              # the code of step 1 (the highest code at or above 2.40 GHz)
    cal_ok: bool            # step 3


def window_count(f_hz):
    """The ideal count of one search window for an oscillator at F_HZ: the fb200 edges in
    N_WINDOW clock cycles, from a window that starts on an edge."""
    try:
        f = float(f_hz)
    except (TypeError, ValueError):
        raise SearchError(f"a band's frequency must be a number, not {f_hz!r}") from None
    if not (math.isfinite(f) and f > 0):
        raise SearchError(f"a band's frequency must be a positive finite number, not {f_hz!r}")
    return int(math.floor(N_WINDOW * (f / N_DIV) / F_CLK + 1e-9))


def _frequencies(f_park):
    f = np.asarray(f_park, dtype=float)
    if f.shape != (CODES,):
        raise SearchError(f"the search needs {CODES} band frequencies, not an array of shape {f.shape}")
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise SearchError("a band frequency is not a positive finite number")
    return f


def search(f_park, k_cal=K_CAL):
    """The logic's band search on the bands' frequencies at the park voltage (see above):
    F_PARK the 16 frequencies, or a function code -> frequency called for each counted code
    once (the counted codes are RESULT.counts' keys)."""
    # every counted code is counted once: the trials differ, and code 0 is no trial
    if callable(f_park):
        frequency = f_park
    else:
        f = _frequencies(f_park)

        def frequency(code):
            return f[code]
    counts = {}
    code = 0
    kept = False
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        counts[trial] = window_count(frequency(trial))
        if counts[trial] >= COUNT_NOMINAL:
            code, kept = trial, True
    if not kept:
        counts[0] = window_count(frequency(0))
    found = code
    if code < CODES - 1:
        above = code + 1
        if above not in counts:
            raise SearchError(f"code {above} was not counted: the search's trials are wrong")
        if abs(counts[above] - COUNT_NOMINAL) < abs(counts[code] - COUNT_NOMINAL):
            code = above
    return Result(code=code, counts=counts, found=found,
                  cal_ok=abs(counts[code] - COUNT_NOMINAL) <= k_cal)


def nearest(f_park, target=F_TARGET):
    """The code whose frequency at the park voltage is nearest TARGET."""
    f = _frequencies(f_park)
    return int(np.argmin(np.abs(f - target)))
