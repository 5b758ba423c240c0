# Detector redraw (ripple filter and XCd): LU.2 under the taller capacitor, m3.2 at L 2

**What failed.** `signoff run signoff/athalf_dcc.toml --only drc,lvs,pex` on the detector
redrawn with the ripple filter's resistors XRfa/XRfb at L 4 and the integrating capacitor's
halves XCd1/XCd2 at 10.6 x 45.33 um (layout/dcc.py, worktree on fd5015f with the change):
LVS and PEX passed, DRC failed in Magic on LU.2, "N-diff distance to P-tap must be <
15.0um", four places at (-0.22, 58.34), (0.22, 58.34), (1.445, 57.84) and one more: the
bypass nfets XMtgn1/XMtgn2 at the cell's top. Then, with L 2 and 10.6 x 68.0 um and the
resistor drawn about its lower head (where L 8 had it): KLayout m3.2 (min. met3 spacing
0.3 um) at (1.219, 43.957) and Magic met3.2 at four places near (1.22, 43.81).

**Cause.** LU.2: XMtgn1/XMtgn2's diffusion lay about 10 um below the guard ring's top,
which the capacitor's top edge sets (y_ring from cd_top); a taller XCd took the ring's top
away from them (about 50 um at 68.0 um), and the ring's sides are 18 um off the axis. m3.2:
shortening the resistor about its lower head lowered its upper head, and with it XCf, XCd
and XCd's met3 link from its bottom plate to the b riser (x 0.785 to 3.2), to y 43.44 to
43.94, 0.035 um under the riser's m2-m3 stack pad at the L 4 group's bus (0.415 to 1.155,
43.975 to 44.305).

**Fix.** A p+ tap strip (vss) across the cell from one side of the ring to the other, 0.40
um over XMtgn1/XMtgn2's diffusion (difftap.3 with both implants), under XCd (tap, li and m1
only; XCd is met3 and met4). The resistor is centred so that its upper head sits where an
L 4 resistor's does (yc0 + 7.0 - RF_L / 2), so XCf and XCd keep the place they had at L 4.
Then DRC zero (KLayout and Magic), LVS match for all five cells, PEX: dcc_detector 4079 um2,
wiring 413.8 fF (tree 4609081).
