* athalf model parameters: the corrector's trim pair, duty per volt of errp - errn (athalf/blockparams.py)
*
* Marks: HEADER models, NETLIST cells, VDD supply, AMP and VCM the tank's amplitude and
* common mode at the corner (athalf/dccbench.py, TANK), CONTROL one transient a point
* (errp and errn altered about the detector's measured common mode).
* The chain of netlists/dcc.spice without its detector: the tank as a 50 % sine through
* 150 ohm a leg, dcc_pair, dcc_comparator and dcc_driver into 200 fF and the detector's
* 12 fF input; errp and errn from sources; the real bias block (ib_dcc, ib_cmp).
@HEADER@
@NETLIST@
.option method=trap
.param vdd=@VDD@
vdd vdd 0 {vdd}
vsp sp 0 dc @VCM@ sin(@VCM@ @AMP@ 2.4e9 0 0 0)
vsn sn 0 dc @VCM@ sin(@VCM@ @AMP@ 2.4e9 0 0 180)
rsp sp inp 150
rsn sn inn 150
xbias vdd 0 vdd vdd vdd vdd ib_dcc ib_cmp vdd bias
xpair vdd 0 inp inn pp pn errp errn ib_dcc dcc_pair
xcmp vdd 0 pn pp cmp ib_cmp dcc_comparator
xdrv vdd 0 cmp clk_out dcc_driver
cload clk_out 0 212f
verrp errp 0 1.0
verrn errn 0 1.0
ccw_pp pp 0 6f
ccw_pn pn 0 6f
ccw_cmp cmp 0 4f
ccw_clk_out clk_out 0 10f
.control
@CONTROL@
.endc
.end
