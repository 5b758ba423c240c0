# Drawn corrector: a stage's output run crossing the next stage's link (LVS short)

- Failed: LVS of dcc_driver after the strip fix: d1, d2 and out one net.
- Cause: the m2 run from a stage's drain link into the next stage's gate block ran to the
  block's right end, and the next stage's own drain link (m2, in the gap just right of its
  diffusion) started 0.3 um inside that end: the two m2 shapes overlapped.
- Fix: the run ends 1 um into the gate block (its via1 field there), and each link lies
  wholly in the gap after its stage. A plot of the GDS (KLayout, m2 only) shows such
  overlaps quicker than the LVS report.
