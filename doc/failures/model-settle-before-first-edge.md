# Model bench: the offset's settling refused a start before the first edge

**What did not work.** The first run of the model bench with cold_settle_10ps_us (signoff sim
model at tt) stopped with an Error: "6.08451e-08 s is outside the run before its last
1e-06 s". The settling function required its start time, bias_en's rise (60.8 ns), to lie at
or after the first sample, but its samples are the reference edges after bias_en, so the
first one always comes after it.

**Fix.** settle_to_mean takes any start before the run's last span (the time still counts
from it); a test holds the same answer for samples that start after the start time. The
rerun gave 8.415 us at tt.
