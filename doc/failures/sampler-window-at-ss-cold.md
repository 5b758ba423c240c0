# Model bench: the lock sampler's threshold blurs over three readings at ss, -40 C

- What failed: at ss, 1.71 V, -40 C the model bench stops in blockparams.sampler_thresholds:
  "pok's levels on the lag (fb late) side do not fall from high to low within 2 readings:
  high to 93 ps, low from 105 ps" (pok read 0.88 V at 96 ps, 0 at 99 ps, 1.71 V at 102 ps),
  so row 3 has no figure there (`signoff sim signoff/athalf.toml model`, ss_hot at -40 C).
  Not fixed: the point stands in signoff/pending.
- Cause: the sampler's TSPC flops have no regeneration (doc/failures/sampler-marginal-sample.md):
  near the threshold a sample leaves the dynamic node part-way and the next offsets read
  either way. Slow and cold, that window is wider than the two readings (6 ps) that the
  staircase allows.
- Tried: each offset held for two and three reference cycles, pok read in the last. At ss,
  -40 C the second cycles read clean on the lag side (high to 93 ps, low from 96 ps), but at
  tt the second cycle at 69 ps read high after a low at 66 ps (three readings between), and at
  ff, 125 C pok read between the rails at 39 to 45 ps in most cycles: near its threshold pok
  toggles from cycle to cycle at a steady offset. Not kept: the staircase reads one cycle an offset as
  before, and its allowance is unchanged.
