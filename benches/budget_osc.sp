* budget_osc: the oscillator as the jitter budget sees it (bench subcircuit, not a block).
*
* athalf/budget.py puts this subcircuit into the decks of the bench `budget`
* (benches/budget_isf.sp, benches/budget_tank.sp) after the corner's models, the
* cells and models/coil.spice.
*
* It holds what loads the tank in the locked macro (netlists/athalf.spice):
*   the real bias block (en at vdd; ib_vco, ib_cml, ib_dcc, ib_cmp used; the
*   pump's and the detector's ports tied to vdd, their loads are elsewhere),
*   vco, bank, the coil, div2_cml (its outputs loaded by 5 fF, as in the vco
*   bench: cml2cmos is not among this bench's cells), and the corrector's
*   forward path dcc_pair -> dcc_comparator -> dcc_driver into 200 fF and the
*   detector's clock input (about 12 fF, blocks/dcc_driver.spice); errp/errn
*   come from the port err (the detector is not here: its loop holds them, and
*   the budget takes them at one level, 0.9 V, as the vco bench does).
*   The wire loads between blocks are those of netlists/athalf.spice and
*   netlists/dcc.spice.
* Ports: vdd vss outp outn vctrl b0 b1 b2 b3 err clk
*   vctrl is the varactors' node: the deck puts the loop filter and a DC source
*   behind it (benches/budget_isf.sp) or holds it (benches/budget_tank.sp).
.subckt budget_osc vdd vss outp outn vctrl b0 b1 b2 b3 err clk
Xbias vdd vss vdd vdd ib_vco ib_cml ib_dcc ib_cmp vdd bias
Xvco vdd vss outp outn vctrl ib_vco vco
Xbank vdd vss outp outn b0 b1 b2 b3 bank
Xcoil outp outn coil
Xdiv vdd vss outp outn divp divn ib_cml div2_cml
Cdivp divp vss 5f
Cdivn divn vss 5f
Xpair vdd vss outp outn pp pn err err ib_dcc dcc_pair
Xcmp vdd vss pn pp cmp ib_cmp dcc_comparator
Xdrv vdd vss cmp clk dcc_driver
Cload clk vss 200f
Cdet clk vss 12f
Ccw_vctrl vctrl vss 12f
Ccw_outp outp vss 6f
Ccw_outn outn vss 6f
Ccw_ib_vco ib_vco vss 15f
Ccw_ib_cml ib_cml vss 15f
Ccw_ib_dcc ib_dcc vss 15f
Ccw_ib_cmp ib_cmp vss 15f
Ccw_pp pp vss 6f
Ccw_pn pn vss 6f
Ccw_cmp cmp vss 4f
Ccw_clk clk vss 10f
.ends budget_osc
