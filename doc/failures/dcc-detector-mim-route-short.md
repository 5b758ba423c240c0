# dcc_detector: a filter MIM's ground route shorted en to vss

What failed: LVS (and pex) refused the cell: "the ports vss and en are shorted (that net is
the substrate's)".
Cause: the bottom plates of XCfa/XCfb (vss) were taken to the guard ring on met3, and on the
left that met3 strap crossed the met3 risers of en and enb, which run up the cell's side to
the bypass gates.
Fix: the plate is left on met3 only for its own via2 (outside CAPM by 0.5 um, capm.8); the
way to the ring is on met2, which crosses the risers.
Lesson: give each long met3 riser its own column and check every met3 strap against them;
a short shows up only as a port pair in the LVS message.
