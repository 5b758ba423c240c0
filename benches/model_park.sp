* athalf model parameters: the pump's current against trim code, and the hold park (athalf/blockparams.py)
*
* Marks: HEADER models, NETLIST cells, VDD supply, UP, DN, PUMPS and PARK the prefix of each
* line of one part of the deck (empty to keep the part, "*" to leave it out; PUMPS is kept
* with UP or DN), CONTROL the analyses (operating points with the trim code and the source
* altered, or the park transient), T0 hold's rise. athalf/blockparams.py runs this deck
* three times (park_deck): the up pump alone and the dn pump alone for the operating
* points, the park part alone for the transient. The parts share no node but the ideal
* sources, and the operating points take less CPU time apart: at tt, 62 operating points
* of both pumps (8 trim codes, ib_cp, 53 vctrl points) took 97 s of analysis beside the
* park part, 20.6 s without it, and 14.5 s as 62 of the up pump alone and 53 of the dn pump
* alone (with gmin stepping at every one beside the park part, at 63 of the 115 apart).
* Up: xcu: up held on, dn off, hold low, its output on the source vc through vmu; its ib
* from the real bias block's ib_cp through the ammeter vmib. Dn: xcd: dn held on, up off,
* hold low, its output on vc through vmd, with its own bias block. Operating points of vc
* from 0 to vdd (trim code 4) give each pump's current against vctrl (its compliance).
* Park: xch: idle, hold rising at T0 (1 kohm, a logic output), the real lf on its output
* from 0.40 V, with its own bias block; 1 Gohm to 0.40 V defines the output's level at the
* transient's operating point (0.5 nA at the park voltage).
* Every other sink of the bias blocks draws from vdd.
@HEADER@
@NETLIST@
.option method=trap
.param vdd=@VDD@
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
@UP@xbu vdd 0 vdd ibu vdd vdd vdd vdd vdd bias
@UP@vmib ibu_c ibu 0
@UP@xcu vdd 0 hi lo lo hi vu ibu_c lo t0n t1n t2n cp
@PUMPS@vtr0 t0n 0 0
@PUMPS@vtr1 t1n 0 0
@PUMPS@vtr2 t2n 0 {vdd}
@PUMPS@vc vc 0 0.85
@UP@vmu vc vu 0
@DN@xbd vdd 0 vdd ibd vdd vdd vdd vdd vdd bias
@DN@xcd vdd 0 lo hi hi lo vd ibd lo t0n t1n t2n cp
@DN@vmd vc vd 0
@UP@ccw_ibu ibu 0 15f
@DN@ccw_ibd ibd 0 15f
@PARK@xbh vdd 0 vdd ibh vdd vdd vdd vdd vdd bias
@PARK@xch vdd 0 lo hi lo hi vh ibh holdn lo lo hi cp
@PARK@xlfh vh 0 lf
@PARK@vhold holds 0 pwl(0 0 @T0@ 0 @T1@ {vdd})
@PARK@rhold holds holdn 1k
@PARK@rbig vh vlow 1g
@PARK@vlow vlow 0 0.4
@PARK@ccw_vh vh 0 12f
@PARK@ccw_ibh ibh 0 15f
@PARK@.ic v(vh)=0.4 v(xlfh.mid)=0.4
.control
@CONTROL@
.endc
.end
