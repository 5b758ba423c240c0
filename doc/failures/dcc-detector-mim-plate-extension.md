# dcc_detector: Magic's capm.11 and met3.3d on a MIM's bottom-plate extension

What failed: Magic drc(full): 'MiM cap spacing to unrelated metal3 < 1.34um (capm.11)' inside
XCfa's CAPM, and 'Metal3 > 3um spacing to unrelated m3 < 0.4um (met3.3d)' beside it;
KLayout m3.3cd at the same place.
Cause: the met3 box that extended the bottom plate to its via2 was drawn across the whole
plate (a sign error), and the via2 came from stack(), whose met3 pad is stretched to 0.74 um
for met3's minimum area and stuck out of that box, leaving a notch against the wide plate.
Fix: the extension drawn only outside the plate (0.6 um high, overlapping the plate's 0.14 um
margin), and the via2 and its met2 pad drawn by hand inside it.
