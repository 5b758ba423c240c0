# Bias block: via1 at the ends of the port tracks' vss shields (m2.5, met2.5)

- Failed: with vss shields (m2, 0.26 wide) added between the sink row's port tracks, KLayout
  gave 10 of 'm2.5 : min. m2 enclosure of via of 2 adjacent edges : 0.085um' at
  (5.545, 1.55), (365.905, 1.55) and more, and Magic 40 of 'Metal2 overlap of Via1 < 0.03um
  in one direction (met2.5 - met2.4)'; LVS and pex passed.
- Cause: each shield ran exactly from the first source strip's left edge to the last one's
  right edge, so the via1 on the two end strips had 0.055 um of m2 on the shield's ends and
  0.055 um across it: no side reached 0.085.
- Fix: the shields run 0.1 um past the outer source strips (0.155 um of m2 past those vias
  along the shield); the next run was clean in both decks.
