* athalf model parameters: the pump's current against trim code, and the hold park (athalf/blockparams.py)
*
* Marks: HEADER models, NETLIST cells, VDD supply, OPS the operating points (trim code
* altered), T0 hold's rise, TSTOP the park run's length.
* xcu: up held on, dn off, hold low, its output on a 0.85 V source through vmu; its ib
* from the real bias block's ib_cp through the ammeter vmib. xch: idle, hold rising at
* T0 (1 kohm, a logic output), the real lf on its output from 0.40 V, with its own bias
* block; 1 Gohm to 0.40 V defines the output's level in the operating points (0.5 nA at
* the park voltage). xcd: dn held on, up off, hold low, its output on the same 0.85 V source
* through vmd, with its own bias block. Operating points of that source from 0 to vdd (trim
* code 4, in OPS) give both pumps' currents against vctrl (their compliance). Every other
* sink of the bias blocks draws from vdd.
@HEADER@
@NETLIST@
.option method=trap
.param vdd=@VDD@
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
xbu vdd 0 vdd ibu vdd vdd vdd vdd vdd bias
vmib ibu_c ibu 0
xcu vdd 0 hi lo lo hi vu ibu_c lo t0n t1n t2n cp
vtr0 t0n 0 0
vtr1 t1n 0 0
vtr2 t2n 0 {vdd}
vc vc 0 0.85
vmu vc vu 0
xbd vdd 0 vdd ibd vdd vdd vdd vdd vdd bias
xcd vdd 0 lo hi hi lo vd ibd lo t0n t1n t2n cp
vmd vc vd 0
xbh vdd 0 vdd ibh vdd vdd vdd vdd vdd bias
xch vdd 0 lo hi lo hi vh ibh holdn lo lo hi cp
xlfh vh 0 lf
vhold holds 0 pwl(0 0 @T0@ 0 @T1@ {vdd})
rhold holds holdn 1k
rbig vh vlow 1g
vlow vlow 0 0.4
ccw_vh vh 0 12f
ccw_ibu ibu 0 15f
ccw_ibh ibh 0 15f
ccw_ibd ibd 0 15f
.ic v(vh)=0.4 v(xlfh.mid)=0.4
.control
@OPS@
tran 2n @TSTOP@ 0 2n
wrdata park.dat v(vh) v(xlfh.mid)
.endc
.end
