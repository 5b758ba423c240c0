# dcc: the detector's two phases came from unequal paths

**What failed.** With the clock sampled by an inverter, the in-phase gate came from a second
inverter and the antiphase gate from a transmission gate. The detector alone (50 % clock,
30 ps edges, tt) read 55.7 %; with ideal complementary gate drives it read 49.65 %.

**Cause.** The pump turns near the top of the gate swing, and there the two paths' edges
differed: an inverter pulls its output to vdd hard, a transmission gate's NMOS does not.
The crossing of the two phases was symmetric at mid-level but not at the level that
counts.

**Fix.** Both phases end in identical gates (now NAND gates with en), driven from
xa = TG(x) and xb = INV(x), with weak cross-coupled inverters aligning xa and xb. The
residual depends on the transmission gate's width: closed loop at 50 % input, W 1.0 um
gave 49.8 / 51.1 / 50.0 % (tt / ss_hot / ff_cold), W 1.5 um 51.5 / 53.5 / 51.1 %,
W 0.85 um 49.2 / 50.1 / 49.5 %; W 0.92 um is used. The spread between the corners (about
1.1 %) is what is left of this skew: it is the largest term of duty_error_pct.
