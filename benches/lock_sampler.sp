* athalf model parameters: the lock sampler's thresholds tau_lag and tau_lead (athalf/blockparams.py)
*
* Marks: HEADER models, NETLIST cells, VDD supply, REF and FB the pwl edge lists (50 ps
* edges; fb's offset from ref steps through a staircase, one offset a reference cycle, both
* signs), TSTOP the run's length.
* ref and fb reach the PFD and the sampler through 50 ohm (the pad's and the divider's
* source), with netlists/athalf.spice's wire loads; the PFD drives the real pump (ib sunk
* by a 20 uA bench source, vctrl held at 0.85 V), so that up and dn carry the pump's gates
* as on the chip; the sampler reads ref, fb, up and dn as in the macro, and pok is loaded
* by the macro's wire and the logic's input (10 fF).
@HEADER@
@NETLIST@
.option method=trap
vdd vdd 0 @VDD@
vref refs 0 pwl(@REF@)
vfb fbs 0 pwl(@FB@)
rref refs ref 50
rfb fbs fb 50
xpfd vdd 0 ref fb up upb dn dnb pfd
xls vdd 0 ref fb up dn pok lock_sampler
ib ib 0 20u
xcp vdd 0 up upb dn dnb vctrl ib lo lo lo t2 cp
vt2 t2 0 @VDD@
vlo lo 0 0
vc vctrl 0 0.85
ccw_ref ref 0 6f
ccw_fb fb 0 4f
ccw_up up 0 1.5f
ccw_upb upb 0 1.5f
ccw_dn dn 0 1.5f
ccw_dnb dnb 0 1.5f
ccw_pok pok 0 10f
.control
tran 2p @TSTOP@ 0 250p
wrdata sampler.dat v(pok)
rusage time tranpoints traniter
.endc
.end
