* Charge-pump bench (dev): up and dn currents against vctrl, trim codes, supply current.
* athalf/pumpbench.py fills in the markers: HEADER the corner's models, NETLIST the
* blocks, VDD the corner's supply, IB the bias current sunk from each ib port, TRIM
* the trim steps.
* Instance xu holds up on (up only), xd holds dn on (dn only), xi idles (both off);
* xu and xd share the trim lines tr2..tr0 (TRIM steps them at vctrl 0.85 V);
* all three outputs sit on one swept vctrl source through 0 V ammeters.
@HEADER@
@NETLIST@
.option method=trap
Vdd vdd 0 @VDD@
Von on 0 @VDD@
Voff off 0 0
Vt2 t2 0 @VDD@
Vtr0 tr0 0 0
Vtr1 tr1 0 0
Vtr2 tr2 0 @VDD@
Vhold hold 0 0
Vc vc 0 0.85
Vmu vc vu 0
Vmd vc vd 0
Vmi vc vi 0
Ibu ibu 0 @IB@
Ibd ibd 0 @IB@
Ibi ibi 0 @IB@
Vddu vdd vddu 0
Vddi vdd vddi 0
xu vddu 0 on off off on vu ibu hold tr0 tr1 tr2 cp
xd vdd 0 off on on off vd ibd hold tr0 tr1 tr2 cp
xi vddi 0 off on off on vi ibi hold off off t2 cp
* hold: two pumps, each with its loop filter, start at 0.40 and 1.30 V with their
* inputs idle; hold rises at 20 ns and each parks its vctrl
Vhp holdp 0 pwl(0 0 20n 0 20.1n @VDD@)
Ibh1 ibh1 0 @IB@
Ibh2 ibh2 0 @IB@
xh1 vdd 0 off on off on vh1 ibh1 holdp off off t2 cp
xh2 vdd 0 off on off on vh2 ibh2 holdp off off t2 cp
xl1 vh1 0 lf
xl2 vh2 0 lf
.ic v(vh1)=0.4 v(xl1.mid)=0.4 v(vh2)=1.3 v(xl2.mid)=1.3
.control
dc Vc 0.40 1.30 0.05
wrdata cp_iv.dat i(Vmu) i(Vmd) i(Vmi) v(xi.dum) i(Vddi)
op
let idd_idle = i(Vddi)
let iout_idle = i(Vmi)
print idd_idle iout_idle
@TRIM@
tran 1n 3u 0 1n
wrdata cp_hold.dat v(vh1) v(vh2) v(xl1.mid) v(xl2.mid)
.endc
.end
