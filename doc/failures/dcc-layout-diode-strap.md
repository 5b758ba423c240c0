# Drawn corrector: a diode's drain strips short of its gate strap (m1.2, LVS)

- Failed: Magic met1.2 and KLayout m1.2 at XMib/XMpb of dcc_comparator, and LVS: ib with
  no source/drain, two unmatched one-device nets.
- Cause: the diode XMib's drains are the outer strips of its diffusion, extended on m1 to
  the gate strap; a strap spans only the fingers, so its m1 bar ended 0.1 um short of the
  outer strips, which then stood beside it, unconnected, closer than 0.14 um.
- Fix: gate_x (the strap over the diffusion's full width) so that the m1 bar covers the
  outer strips. The mirror's strap keeps its poly on the fingers (dummy fingers beside)
  and widens only its m1 bar (gate_strap's m1_x).
