Athalf closed loop on transistors: ref 200 MHz in, lock from a preset band and vctrl
* The script athalf/loopbench.py puts the corner's models and the cells in
* front of this deck and appends .param lines (the last .param wins).
* Every analog block is transistors; the sources below are the bench's.

.param vdd=1.8
.param band=8 trim=4 vc0=0.85 tref=5n tdel=0.7n tedge=50p
.param tstop=1.6u tmax=8p
.param tankcm=1.0

* Supply, ideal at the bench; its current gives the power.
vsupply vdd 0 {vdd}
vground vss 0 0

* The reference: 200 MHz, 50 ps edges, through a 50 ohm source impedance.
vref refsrc 0 pulse(0 {vdd} {tdel} {tedge} {tedge} {tref/2-tedge} {tref})
rref refsrc ref 50

* The logic's levels, through 1 kohm (the logic's output resistance).
vbias_en bias_ens 0 {vdd}
vhold    holds    0 0
vdcc_en  dcc_ens  0 {vdd}
vb0 b0s 0 {vdd*(band-2*floor(band/2))}
vb1 b1s 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2s 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3s 0 {vdd*floor(band/8)}
vt0 t0s 0 {vdd*(trim-2*floor(trim/2))}
vt1 t1s 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt2 t2s 0 {vdd*floor(trim/4)}
rbias_en bias_ens bias_en 1k
rhold    holds    hold    1k
rdcc_en  dcc_ens  dcc_en  1k
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
rb3 b3s b3 1k
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k

xdut vdd vss ref clk_out clk50 fb50 fb200 bias_en hold dcc_en b0 b1 b2 b3 t0 t1 t2 pok athalf
cf200 fb200 vss 5f

* The user's loads: 200 fF on the clock, a logic input on each 50 MHz clock.
cload clk_out vss 200f
cl50 clk50 vss 5f
cf50 fb50 vss 5f

* Preset: vctrl and the filter's C1 at vc0 (athalf/loopbench.py places it near
* lock); the oscillator is kicked below, and the script adds an .ic of its
* filtered tail gate (xdut.xvco.ng) below its operating point by the kick that
* the growing swing gives it, so that it starts at its running level. The
* PFD's two dynamic flip-flops are preset idle (b high, a low: neither up nor dn set), whatever the level of ref
* and fb at t = 0: left to the operating point, a flip-flop whose clock input
* sat high could start set, and dn then ran from t = 0 to the first reference
* edge (vctrl 0.30 V down in a dry run at tt).
.ic v(xdut.vctrl)={vc0} v(xdut.xlf.mid)={vc0}
.ic v(xdut.xpfd.bu)={vdd} v(xdut.xpfd.bd)={vdd} v(xdut.xpfd.au)=0 v(xdut.xpfd.ad)=0

* Start-up kick: 0.08 pC into the tank node outp at 0.2 ns (about 30 mV),
* a small imbalance from which the oscillator grows.
ikick 0 xdut.outp pulse(0 1m 0.2n 10p 10p 80p 1)
* The script appends a .nodeset of every node, from an operating point found
* first (the whole macro's op does not converge cleanly from the default guess).
.option method=trap
.tran {tmax} {tstop} 0 {tmax}
* Only what the figures use is kept (every node of the macro at every step
* cost time and memory): the reference, the feedback, the output clock, the
* pump and filter node, the supply current, the varactors' node behind the
* oscillator's tuning-line resistor, the filter's C1 node (the model's start), and
* the oscillator's filtered tail gate (the gain fit's second term), and the lock sampler's pok.
.save v(ref) v(xdut.fb) v(clk_out) v(xdut.vctrl) i(vsupply) v(xdut.xvco.vtune) v(xdut.xlf.mid) v(xdut.xvco.ng) v(pok)

* athalf/loopbench.py takes this block out and drives the run itself in
* segments of reference cycles (ngspice -p, stop and resume) until settled;
* the block runs the deck whole to tstop when used alone.
.control
run
wrdata loop.dat v(ref) v(xdut.fb) v(clk_out) v(xdut.vctrl) i(vsupply) v(xdut.xvco.vtune) v(xdut.xlf.mid) v(xdut.xvco.ng) v(pok)
.endc
.end
