# dcc_pair: an m3 via pad stretched to minimum area (m3.2, Magic met3.2)

What failed: KLayout 'm3.2 : min. m3 spacing : 0.3um' (4) and Magic 'Metal3 spacing < 0.3um'
(19) between st's via stack at x 4.74 and nb's m3 line at x 5.5.
Cause: stack() grows each pad to its layer's minimum area; an m3 pad of 0.33 x 0.33 um is
below m3.6 (0.24 um2), so it is stretched along x to 0.73 um, and its edge came 0.245 from
the m3 line that was planned 0.45 away from a 0.33 pad.
Fix: nb's m3 line moved to x 5.8 (0.33 from the stretched pad); plan m3 beside a
stack(..., "m3") with the pad 0.73 wide.
