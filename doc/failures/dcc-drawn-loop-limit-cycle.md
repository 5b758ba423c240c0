# The drawn corrector's loop limit-cycled at ss_hot

- What failed: with all four corrector cells extracted (`signoff run signoff/athalf_dcc.toml`),
  the duty row at ss_hot gave 12.9 to 36.1 % over the six samples, and without mismatch
  (`signoff sim signoff/athalf_dcc.toml dcc --corner ss_hot --samples 0`) the corrected duty
  at 52.5 to 60 % input swung from 30 to 70 % and back over about nine periods (4 ns),
  duty_ripple_pct 62.8 %, settle_pct 48.6 %. In the closed loop on transistors the same
  swing put the reference spur at -27.2 dBc at ss_hot (limit -42; -91.6 dBc at tt), a row
  met before the layout.
- Cause: the drawn pair, comparator and driver raise the chain's duty gain at ss_hot (open
  loop, input 47.5 -> 50 %: 47.0 -> 56.7 % drawn against 46.6 -> 50.9 % on the schematics),
  and with it the corrector loop's gain. Runs with some cells schematic placed it: the pair
  or the detector schematic still failed; the comparator and driver schematic (pair and
  detector drawn) gave 0.93 % with 0.02 % ripple.
- Fix: the detector's integrating capacitor doubled (XCd1/XCd2 10.6 x 22.665 um each,
  0.99 pF across a and b): the corrected duty at 42.5 to 60 % then lay within 50.82 to
  50.96 % at ss_hot without mismatch, and within 49.25 to 49.90 % at tt and ff_cold. The
  40 % point at ss_hot still swung (57.1 %, ripple 14 %). The rest was the comparator's
  first stage (dcc-comparator-extracted-o1.md: its tail at 400 uA). With both, without
  mismatch, 50.77 to 50.95 % at ss_hot (settle 0.003 %), and the six ss_hot samples gave
  0.433 to 1.843 % with ripple at most 0.02 %, against 0.393 to 2.429 % and a ringing
  sample (ripple 0.23 %) with the comparator's fix alone and XCd at 0.495 pF.
