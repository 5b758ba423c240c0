* PFD and charge-pump bench (dev): pump output charge per reference cycle against
* the phase offset of fb, and the up and dn pulses.
* athalf/pumpbench.py fills in the markers: HEADER models, NETLIST blocks, VDD supply,
* IB bias current, REF and FB the PWL edge lists (50 ps edges; fb's edges step
* through the offsets), TSTOP the run's length, VCTRL the held pump output.
* ref and fb reach the PFD through 100 ohm; the PFD drives the pump, whose output
* is held by a voltage source so that its current can be integrated per cycle.
* The lock sampler loads ref, fb, up and dn as in the macro (on vdd, so that i(Vpd) stays
* the PFD's own current); pok carries the macro's wire and the logic's input (10 fF).
@HEADER@
@NETLIST@
.option method=trap
Vdd vdd 0 @VDD@
Vpd vdd vddp 0
Vref refs 0 pwl(@REF@)
Vfb fbs 0 pwl(@FB@)
Rref refs ref 100
Rfb fbs fb 100
xpfd vddp 0 ref fb up upb dn dnb pfd
xls vdd 0 ref fb up dn pok lock_sampler
Ccw_pok pok 0 10f
Vt2 t2 0 @VDD@
Vlo lo 0 0
Ib ib 0 @IB@
Vc vc 0 @VCTRL@
Vm vc vctrl 0
xcp vdd 0 up upb dn dnb vctrl ib lo lo lo t2 cp
.control
tran 2p @TSTOP@
wrdata pfd_tr.dat i(Vm) v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(xcp.dum) v(xcp.vbn) i(Vpd)
.endc
.end
