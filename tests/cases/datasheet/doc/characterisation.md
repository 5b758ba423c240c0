# Characterisation figures

A typed-in test case in doc/characterisation.md's shape (athalf/chardoc.py writes the real one).

## Power by block at tt

Source: transistors (schematic), typed in. Run: `python3 -m athalf.characterise --one power_tt` at commit 3e47e0f.

| Block (instance) | Cell | Current (mA) | Power (mW) | Share (%) |
|---|---|---|---|---|
| xbias | bias | 0.0300 | 0.0541 | 0.38 |
| **sum** | | 7.8549 | **14.1388** | 100 |

Groups: not a table line.

| Cycles | Power (mW) | Window before (mW) | Settled |
|---|---|---|---|
| 45 | 14.1388 | 14.1474 | yes |

## Kvco against vctrl

Source: transistors (schematic), kvco typed in. Runs: tt at commit 3e47e0f.

## The pump's currents and mismatch over its output range

Source: transistors (schematic) (the pump alone), typed in. Runs: tt at commit 3e47e0f.

| Corner | Worst mismatch, 0.40 to 1.30 V (%) | at (V) |
|---|---|---|
| tt | +0.30 | 1.30 |

## The duty sweep, uncorrected beside corrected

Source: the extracted corrector, typed in. Run: duty_tt at commit 3e47e0f, which ran:

- tt nominal: typed in
- tt sample 4: typed in

Sample 4 is typed in.
