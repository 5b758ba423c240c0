# Corrector bench: the corrected runs ended before the loop had settled

**What did not work.** The corrector bench ran each input point from the bypass (en
rising at 1 ns) for 32 ns. On the extracted chain at tt, mismatch sample 2
(`signoff sim signoff/athalf.toml dcc --corner tt --samples 2`), settle_pct (the change
of the corrected duty between the last two 10-period windows) was 0.087 % and the 42.5 %
point gave 49.850 %, where one run of 100 ns gave 49.917 % (unchanged from 50 ns on).

**Cause.** The drawn corrector's loop (the detector's integrating capacitor doubled,
doc/failures/dcc-drawn-loop-limit-cycle.md) settles with a time constant of about 6 ns
at tt: 31 ns after en is about five of them, from an error of some 30 mV on the
integrating capacitor.

**Fix.** The corrected points run one after the other in one transient, and each starts
with the detector's integrating nodes held for a few periods at the value extrapolated
from the points before (athalf/dccbench.py, control()); the first three points of the
chain are extrapolated from three samples of their own state (Aitken's limit). With that
the 42.5 % point gives 49.916 % and settle_pct is 0.015 % for the same sample, in 46,149
time points against 69,661.
