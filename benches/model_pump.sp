* athalf model parameters: the PFD and pump's gain near zero phase error (athalf/blockparams.py)
*
* Marks: HEADER models, NETLIST cells, VDD supply, REF and FB the pwl edge lists (50 ps
* edges, fb's offset from ref stepping through the offsets), TSTOP, VCTRL the held output.
* ref and fb reach the PFD through 100 ohm; the PFD drives the pump through the wire loads
* of netlists/athalf.spice, and the lock sampler loads ref, fb, up and dn as in the macro
* (pok with the macro's wire and the logic's input, 10 fF); the pump's ib is the real bias block's ib_cp (its other sinks
* draw from vdd), so its current is the corner's; its output is held at VCTRL by a source
* through the ammeter vm, whose current is integrated over each reference cycle.
* Time step: set by the truncation error with trtol=0.01 (the default 7 is the accuracy of a
* general deck), at most 50 ps: 2 ps steps through each cycle's edges and reset pulse, longer
* ones where the circuit is quiet (athalf/blockparams.py states the figures against a fixed
* 2 ps step).
@HEADER@
@NETLIST@
.option method=trap
.option trtol=0.01
vdd vdd 0 @VDD@
vref refs 0 pwl(@REF@)
vfb fbs 0 pwl(@FB@)
rref refs ref 100
rfb fbs fb 100
xpfd vdd 0 ref fb up upb dn dnb pfd
xls vdd 0 ref fb up dn pok lock_sampler
ccw_pok pok 0 10f
xbias vdd 0 vdd ib vdd vdd vdd vdd vdd bias
xcp vdd 0 up upb dn dnb vctrl ib lo lo lo t2 cp
vt2 t2 0 @VDD@
vlo lo 0 0
vc vc 0 @VCTRL@
vm vc vctrl 0
ccw_ref ref 0 6f
ccw_fb fb 0 4f
ccw_up up 0 1.5f
ccw_upb upb 0 1.5f
ccw_dn dn 0 1.5f
ccw_dnb dnb 0 1.5f
ccw_ib ib 0 15f
.control
tran 2p @TSTOP@ 0 50p
wrdata pump.dat i(vm) v(up) v(dn)
.endc
.end
