* budget_dcc: noise of the corrector's forward path at its crossings.
*
* athalf/budget.py fills the markers: HEADER models, NETLIST cells, VDD supply, CM the
* tank's common mode (from the unkicked oscillator of benches/budget_isf.sp), HALF vdd/2.
* Three set-ups, each block loaded by the next as in benches/budget_osc.sp, each fed by
* the real bias block where it takes a current:
*   A  dcc_pair with its inputs held at the tank's common mode, differential 0 (its
*      crossing), errp = errn = 0.9 V; loaded by a comparator and the driver.
*   B  dcc_comparator with its inputs held at the pair's output common mode (from A's
*      operating point) and the differential at which its output crosses vdd/2 (a DC
*      sweep finds it); loaded by the driver.
*   C  dcc_driver with its input at the level where its output crosses vdd/2; loaded
*      by 200 fF and the detector's clock input (12 fF).
* .noise of each, from its own input source: the input-referred noise (inoise_spectrum,
* V^2/Hz, `set sqrnoise`) that athalf/budget.py divides by the slew rate of that input at
* the crossing in the oscillator's run.
@HEADER@
@NETLIST@
Vdd vdd 0 @VDD@
Verr err 0 0.9
Vcm cm 0 @CM@
Vpa pa cm dc 0 ac 1
Xba vdd 0 vdd vdd vdd vdd iba ibac vdd bias
Xpa vdd 0 pa cm ppa pna err err iba dcc_pair
Xca vdd 0 pna ppa cmpa ibac dcc_comparator
Xda vdd 0 cmpa clka dcc_driver
Cla clka 0 212f
Vcmb cmb 0 1.3
Vdb pb cmb dc 0 ac 1
Xbb vdd 0 vdd vdd vdd vdd vdd ibb vdd bias
Xcb vdd 0 pb cmb cmpb ibb dcc_comparator
Xdb vdd 0 cmpb clkb dcc_driver
Clb clkb 0 212f
Vic ic 0 dc @HALF@ ac 1
Xdc vdd 0 ic clkc dcc_driver
Clc clkc 0 212f
Ccw_ppa ppa 0 6f
Ccw_pna pna 0 6f
Ccw_cmpa cmpa 0 4f
Ccw_cmb cmb 0 6f
Ccw_pb pb 0 6f
Ccw_cmpb cmpb 0 4f
Ccw_ic ic 0 4f
Ccw_iba iba 0 15f
Ccw_ibac ibac 0 15f
Ccw_ibb ibb 0 15f
.control
set sqrnoise
set wr_singlescale
set wr_vecnames
op
let cm_pair = 0.5 * (v(ppa) + v(pna))
print cm_pair
alter vcmb dc = $&cm_pair
* each threshold: DC sweeps of finer and finer steps, each around the crossing that the one
* before found, down to 0.1 mV (athalf/budget.py threshold_search; each point of a sweep
* costs about 80 ms of CPU here, the whole deck solved: the sweeps are most of this run)
@CMP_SEARCH@
alter vdb dc = $&th_cmp
@DRV_SEARCH@
alter vic dc = $&th_drv
op
print v(cmpb) v(clkc) v(ppa) v(pna)
destroy all
noise v(ppa,pna) vpa dec 10 1k 50g
setplot noise1
wrdata dcc_pair.dat inoise_spectrum onoise_spectrum
destroy all
noise v(cmpb) vdb dec 10 1k 50g
setplot noise1
wrdata dcc_cmp.dat inoise_spectrum onoise_spectrum
destroy all
noise v(clkc) vic dec 10 1k 50g
setplot noise1
wrdata dcc_drv.dat inoise_spectrum onoise_spectrum
destroy all
echo budget_dcc_done = 1
.endc
.end
