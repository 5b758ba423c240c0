# div2_cml: the first cut did not regenerate

What failed: the first div2_cml (data and cross-coupled pairs nfet_01v8_lvt
W 3 L 0.15 at 0.25 mA a side, loads of about 0.88 kOhm) did not divide: its
outputs sat together at about 1.57 V with a 0.13 V ripple at tt, and at
ss_hot and ff_cold it gave no ratio of 2 at all.

Cause: the pairs ran at 80 uA/um, in strong inversion, gm/ID about 5
(doc/tables/gmid_nfet_01v8_lvt.md, ID/W, gm/ID 5, L 0.15: 87.7 uA/um). An
`op` of the holding latch gave gm 1.33 mS on the cross pair: gm R = 1.16, a
latch barely bistable, and the ring of the two latches lost the differential
signal each clock period instead of restoring it.

Fix: 0.3 mA a latch, pairs of W 6 (25 uA/um, gm/ID about 11.5 between
gmid_nfet_01v8_lvt.md gm/ID 10, 32.7 uA/um and gm/ID 12, 22.8 uA/um) and
loads of 1.47 kOhm (res_high_po w 0.69 l 2): gm R about 2.5. It then divides
from 1.0 to 4.2 GHz at all three corners with the tank at 0.8 V common mode
and 0.3 V amplitude (dev sweep of div2_cml alone, 10 fF loads).
