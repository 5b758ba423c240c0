# One resistor primitive for two cells: RPM too narrow for the detector's filter resistors

- What failed: with the pair's res_high_po made the one primitive of layout/dcc.py and the
  detector's own copy removed, KLayout's DRC on dcc_detector gave 2 of 'rpm.1a: min. rpm
  width: 1.27um' at (-4.5, 35.64) and (4.5, 35.64), the filter resistors XRfa/XRfb.
- Cause: the pair's version drew RPM (and PSDM) 0.2 um past the poly on each side; its own
  resistors are 1 um wide (1.4 um of RPM), the detector's 0.69 um (1.09 um of RPM).
- Fix: RPM and PSDM at least RPM_W = 1.27 um across (rpm.1a); the pair's figures are
  unchanged (790.71 um2, 82.13 fF), the detector's wiring the same to 0.1 fF.
