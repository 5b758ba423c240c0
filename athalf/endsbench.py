"""Bench `ends`: the loop across its band at one corner: the band's vctrl ends that a lock can
need and the loop equations there, with the figures measured on the transistor blocks.

`python3 -m athalf.bench ends` (signoff runs it once a corner).

1. Blocks: athalf.blockparams.measure at the corner with only the parts that the figures
   below read (PARTS): "park" (the park voltage park_v), "vco" (the oscillator with the
   reduced table TABLE, "lock": every code at the park voltage that the logic's search
   counts, the band it ends on at every vctrl point, the other bands' rows stated stand-ins
   through their park points; band_f_park_hz, Kvco, the tuning line's r_tune_ohm and
   c_var_f and the capacitance on vctrl at the lock point), "filter" (R, C1, C2) and "pump"
   (Icp); one ngspice run at a time (signoff runs benches side by side). The divider, the
   bias's start, the corrector and the lock sampler are not measured: no figure here reads
   them. Printed: the figures that the loop equations take, the lock point, park_v and
   blocks_wall_s (with each part's wall time).
2. The band: athalf.search.search (the logic's own rule) on the table's frequencies at the
   park voltage (band_f_park_hz), as the loop bench picks its band: search_band, with
   band_nearest (athalf.search.nearest) beside it and search_cal_ok. The block parameters'
   lock band must be that band and fully measured, else the bench fails. In the clean-clone
   CI run at 4d721bd the model bench's cold start (the model with the real logic through
   d_cosim) ended on the band that the search picks on that bench's table at every corner
   (cold_band 7 / 5 / 9 at tt / ss_hot / ff_cold, cold_band_agrees = 1), so these ends are
   those of the band the model bench's cold start locks on: a fact of that run, not a
   guarantee; the datasheet's generator (athalf.datasheet) checks that the two benches'
   bands agree at each corner.
3. The loop equations (athalf.looppoint.loop_figures: athalf.loopmodel's third-order loop
   with the oscillator's tuning line) at blockparams' lock point: bandwidth_lock_point_mhz
   and phase_margin_lock_point_deg, as the model bench prints them.
4. The band's vctrl ends that a lock can need (lock_ends): a chip whose search ends on
   the band has it at the park voltage within 2.40 GHz + e_hi and 2.40 GHz - e_lo, e_hi
   half the step to the next code's band (lower in frequency: were it further off, that
   band would be nearer) plus one search count (2.40 GHz / 256, 0.39 %), e_lo half the
   step to the code before plus one count; the band's table curve shifted so locks where
   the curve is e_hi below its park value (end_lo_vctrl_v) or e_lo above it
   (end_hi_vctrl_v). Kvco (blockparams.run_vco_lock) and Icp (blockparams.run_pump)
   measured at each (athalf.looppoint.operating_point); figures end_lo_vctrl_v,
   end_lo_kvco_mhz_per_v, end_lo_icp_gain_ua, end_lo_bandwidth_mhz and
   end_lo_phase_margin_deg, and the same for end_hi.
Every figure here is from the loop equations with figures measured on the transistor blocks
at this corner (each cell's schematic, or its extracted layout where signoff's netlist gives
one), not from a transistor loop.
Runs (`signoff sim signoff/athalf.toml ends --corner C` on the tree committed as 31ffcb0, one
or two at a time on the 8-core machine shared with other runs, load average 2 to 3): every figure that the model
bench of the clean-clone CI run at 4d721bd printed too (24 a corner: the block figures, the
lock point's and the ends') equal at its printed digits at tt, ss_hot and ff_cold;
search_band 7 / 5 / 9, the nearest band and that run's cold_band; end_hi_bandwidth_mhz
4.01376 / 2.16921 / 4.78734, end_lo_bandwidth_mhz 4.80016 / 5.02827 / 4.72685. Wall time
118 / 115 / 123 s (wall_s; 122 / 118 / 127 s for the command), of which the block
parameters 69 / 68 / 73 s (tt: the park points 22.9 s, the park 9.3, vco_lock 13.4, the pump
12.0, the band's outer points 10.6) and the two ends' vco_lock and pump runs the rest.
Until this bench, the model bench (athalf.modelbench) measured these ends after its cold
start; its docstring keeps the costs and figures of those runs. Not taken there: the ends'
vco_lock runs at a 12.5 ps step (2909 time points against 4348) moved their kvco by -0.13 %
(tt, end_hi), -1.4 % (ss_hot, end_hi), -0.59 % (ss_hot, end_lo) and -0.34 % (ff_cold,
end_lo); the ends' Icp from one pump run, or from the DC currents' ratio
(doc/failures/model-ends-pump-one-run.md).
"""
import time

import numpy as np

from . import blockparams, corners, search
from .looppoint import loop_figures, print_band_ends, print_figures

PARTS = ("park", "vco", "filter", "pump")
TABLE = "lock"


class EndsBenchError(RuntimeError):
    pass


def search_band(measured):
    """(code, nearest, cal_ok): the band that the logic's search ends on (athalf.search.search)
    on the table's frequencies at the park voltage (band_f_park_hz), the band nearest 2.40 GHz
    there (athalf.search.nearest) and whether the search's calibration succeeds. Raises when
    the block parameters' lock band is not the search's or the table did not measure it at
    every vctrl point."""
    f_park = np.asarray(measured["band_f_park_hz"], dtype=float)
    found = search.search(f_park)
    if int(measured["band_lock"]) != found.code:
        raise EndsBenchError(f"the block parameters' lock band {measured['band_lock']} is not the "
                             f"search's {found.code}")
    full = [int(c) for c in measured["band_full"]]
    if found.code not in full:
        raise EndsBenchError(f"the search ends on band {found.code}, which the table did not "
                             f"measure at every vctrl point (bands {full})")
    return found.code, search.nearest(f_park), found.cal_ok


def main(folder, argv=()):
    started = time.monotonic()
    corner = corners.current()
    # one ngspice run at a time: signoff runs benches side by side
    m = blockparams.measure(folder / "blocks", corner, parts=PARTS, jobs=1, table=TABLE)
    print(f"# ends bench, corner {corner.name}: block figures from blockparams (transistors), "
          f"parts {', '.join(PARTS)}, table {TABLE}")
    print_figures((("kvco_mhz_per_v", m["kvco_hz_per_v"] / 1e6),
                   ("icp_gain_ua", m["icp_gain_a"] * 1e6), ("r_kohm", m["r_ohm"] / 1e3),
                   ("c1_pf", m["c1_f"] * 1e12), ("c2_pf", m["c2_f"] * 1e12),
                   ("c_vctrl_extra_pf", m["c_vctrl_extra_f"] * 1e12),
                   ("c_var_pf", m["c_var_f"] * 1e12), ("r_tune_kohm", m["r_tune_ohm"] / 1e3),
                   ("band_lock", m["band_lock"]), ("v_lock_v", m["v_lock_v"]),
                   ("park_v", m["park_v"]), ("blocks_wall_s", m["wall_total_s"])))
    print_figures((f"blocks_{name}_wall_s", wall) for name, wall in sorted(m["wall_s"].items()))
    band, nearest, cal_ok = search_band(m)
    print(f"# the logic's search on the table's frequencies at the park voltage {m['park_v']:.4g} V, "
          "and the band nearest 2.40 GHz there")
    print_figures((("search_band", band), ("band_nearest", nearest), ("search_cal_ok", int(cal_ok))))
    _, lock_f3db, lock_pm = loop_figures(m)
    print("# loop equations at blockparams' lock point, with the tuning line (model)")
    print(f"bandwidth_lock_point_mhz = {lock_f3db / 1e6:.5g}")
    print(f"phase_margin_lock_point_deg = {lock_pm:.4g}")
    print_band_ends(folder, m, band)
    print(f"wall_s = {time.monotonic() - started:.1f}")
    return 0
