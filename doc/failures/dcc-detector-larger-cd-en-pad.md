# The taller floating capacitor met the en riser's top pad

- What failed: XCd1/XCd2 grown from 10.96 x 10.96 to 10.96 x 21.92 um (twice the
  capacitance) gave capm.2b_a in KLayout (met3 bottom plate to other met3 under 1.2 um) and
  capm.11 in Magic (under 1.34 um) at (-14.885, 56.485): the en riser's m2-to-m3 pad at its
  top (x -16.17 to -15.43) now sat 1.09 um from the left half's bottom plate. Moving the en
  and enb risers 0.3 um outwards instead gave met2.2 spacing errors near the ring.
- Fix: each half 10.6 um wide and 22.665 um tall (the same area), the left half's inner
  edge kept at -3.24 um: 1.45 um from the pad; DRC zero, LVS match, area 2549 um2.
