* budget_pfd: the PFD and pump at lock, for the jitter budget's pump gain and reset overlap.
*
* athalf/budget.py fills the markers: HEADER models, NETLIST cells, VDD supply, REF and FB
* the PWL edge lists (50 ps edges; fb steps through the offsets 0, -10 ps, +10 ps),
* TSTOP the run's length, VCTRL the lock voltage that holds the pump's output.
* As benches/pfd.sp, but the pump's ib is sunk by the real bias block (ib_cp), as in
* the macro; ref and fb reach the PFD through 100 ohm; the wire loads of
* netlists/athalf.spice are on up, upb, dn, dnb and ib_cp. The lock sampler loads ref, fb, up
* and dn as in the macro; pok carries the macro's wire and the logic's input (10 fF).
@HEADER@
@NETLIST@
.option method=trap
Vdd vdd 0 @VDD@
Vref refs 0 pwl(@REF@)
Vfb fbs 0 pwl(@FB@)
Rref refs ref 100
Rfb fbs fb 100
xpfd vdd 0 ref fb up upb dn dnb pfd
xls vdd 0 ref fb up dn pok lock_sampler
Ccw_pok pok 0 10f
Vt2 t2 0 @VDD@
Vlo lo 0 0
Xbias vdd 0 vdd ibx vdd vdd vdd vdd vdd bias
Vmib ib ibx 0
Vc vc 0 @VCTRL@
Vm vc vctrl 0
xcp vdd 0 up upb dn dnb vctrl ib lo lo lo t2 cp
Ccw_up up 0 1.5f
Ccw_upb upb 0 1.5f
Ccw_dn dn 0 1.5f
Ccw_dnb dnb 0 1.5f
Ccw_ib ib 0 15f
.control
set wr_singlescale
set wr_vecnames
op
let ib_pfd = i(vmib)
print ib_pfd
tran 2p @TSTOP@
wrdata budget_pfd.dat i(vm) v(up) v(dn)
echo budget_pfd_done = 1
.endc
.end
