# dcc_pair: a tail drain's stub beside a pair source's stub (m1.2, via.2)

What failed: after the tail row was packed (units one pitch apart, for area), KLayout m1.2
(3) and via.2 (1), Magic met1.2 (20) and via1 spacing (1) near x +-1.0, y 14.8 to 15.4.
Cause: XMt1/XMt2's drain stubs (x -+1.185) rose to the s straps 0.305 from the inner XM2
units' source stubs (x -+0.88) coming down: 0.045 of m1 between them, and two via1 0.155
apart.
Fix: s1's strap below s2's, so XMt1's stub ends below the XM2 stub beside it; XMt2's stub
(s2, the same net as the XM2 stub beside it) joins that stub by an m1 bar and uses its via.
