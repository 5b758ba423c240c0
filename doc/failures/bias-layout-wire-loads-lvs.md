# Bias block drawn: LVS refused the schematic's wire loads

- Failed: the first `signoff run signoff/athalf_dcc.toml --only drc,lvs,pex` with the bias
  block drawn (layout/dcc.py, cell bias): lvs of bias, "the schematic holds ideal elements,
  which can't be drawn: Ccw_vdd, Ccw_en, Ccw_enb, Ccw_n1, Ccw_p1 and 10 more". DRC (KLayout's
  deck and Magic's full rules) and pex passed in the same run.
- Cause: blocks/bias.spice still carried its fifteen Ccw_* wire-load estimates, which a
  drawn block loses (its extraction carries the wiring); netgen has no layout device to
  match an ideal capacitor with.
- Fix: the Ccw_* cards removed, with a note in the block's header (Layout), together with
  the other changes for the drawing (xm3-xm5 nf=4, the four end dummies). The next run
  matched: 26 devices and 9 ports.
