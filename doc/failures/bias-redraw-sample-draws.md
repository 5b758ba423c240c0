# Bias redrawn with wider fingers: the corrector's mismatch samples moved

- Seen: `signoff sim signoff/athalf.toml dcc --corner tt -j 2` (six mismatch samples) on the
  bias drawn with fingers of W 20 (46 extracted MOSFETs) against the same run at 523b3fd
  (fingers of W 5, 114 MOSFETs): the largest duty error of each sample went from 3.442,
  0.829, 0.533, 0.286, 0.562, 0.641 % to 0.855, 2.386, 0.767, 1.281, 1.271, 1.182 %, while
  the block's own figures (python3 -m athalf.biasbench on both extractions, three corners)
  agreed within 0.2 %.
- Cause (inferred, not isolated by a run of its own): a sample's draws come from one random
  sequence taken instance by instance in netlist order, and the bias comes first in the
  cells (cells.spice of each sample), so 68 fewer MOSFETs in it hand every later device of the
  corrector another draw: the same seed is another sample. The 20 uA ports' own spread did
  not move (python3 -m athalf.biassigma: sigma 3.249 % before, 3.261 % after, at tt).
- Fix (of the comparison): the same bench without mismatch on both netlists, side by side
  (`python3 -m athalf.bench dcc` with SIGNOFF_HEADER the sample's header with
  MC_MM_SWITCH=0 and SIGNOFF_NETLIST each run's cells.spice): duty_error_pct 0.435 % before
  and 0.430 % after, range 34.979 to 70.028 % and 34.979 to 70.027 %, every other figure
  within 0.2 % but the ripple and settling figures of 0.02 % or less; the same Newton
  iterations (145728 and 145739) and time points (41368 and 41365). A change that adds or
  removes devices in a cell before the corrector's is compared on its nominal run, and its
  samples as a spread, never sample by sample.
