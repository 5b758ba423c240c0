# dcc_detector: a gate bar beside the tail's bias shifted the corrected duty by 2.2 %

What failed: the first drawn detector (DRC and LVS clean) corrected to 50.70 % at 50 % input
at tt (no mismatch); a later drawing with only small wiring changes gave 48.53 %.
Cause: the m1 bar that carries gb to XMswb's gate ran 0.25 um beside, and parallel to, the m1
bar of nb (the gate of XMtail, XMnb, XMnl): 0.59 fF from gb to nb, none from ga. Each gb
edge kicked nb, and so the pump current, at the start of one phase only. Extending nb's bar
under ga's bar as well (0.6 fF each, with a new track order in the same step) moved the
result by -2.2 %; the next track change alone moved it by -0.07 %.
Fix: nb's bar symmetric about the axis and 0.6 um below the switch bars, nb brought in low
along N2 with a mirrored stub: ga-nb 0.25 fF, gb-nb 0.24 fF in the extraction.
Lesson: a pump bias (nb, pl) must see no one-sided coupling from ga, gb, x, xa or xb.
