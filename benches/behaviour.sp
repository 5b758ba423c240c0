Athalf behavioural loop: XSPICE PFD and divider, behavioural pump, Verilog-A oscillator
* athalf/behaviour.py fills the lines marked @...@ and runs this deck:
*   @OSDI@     the compiled oscillator, build/models/vco.osdi (pre_osdi, below)
*   @MODELS@   the corner's kit models when a transistor block is in the loop,
*              models/behaviour.spice, and the block and level files in use
*   @PARAMS@   .param lines (supply, run length, step, hold release)
*   @REF@      the reference source: a pwl of 200 MHz edges (then the
*              reference step), edges of tedge, with its vertices as breakpoints
*   @BLOCKS@   one instance a block: the behavioural subcircuit, or the
*              transistor block that `--swap` puts in its place
* The blocks' nets, ports and inter-block wire loads are those of
* netlists/athalf.spice (doc/blocks.md); the sources below are the bench's.

@MODELS@

@PARAMS@

* Supply, ideal at the bench.
vsupply vdd 0 {vdd}
vground vss 0 0

* The reference through a 50 ohm source impedance.
@REF@
rref refsrc ref 50

* hold high parks vctrl at 0.85 V until trel, then the loop closes; the logic's
* levels through 1 kohm (its output resistance). Pump trim at the default 100.
vhold holds 0 pwl(0 {vdd} {trel} {vdd} {trel+100p} 0)
rhold holds hold 1k
vt0 t0s 0 0
vt1 t1s 0 0
vt2 t2s 0 {vdd}
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k

* Reference currents that the bias block would sink (doc/blocks.md): a bench
* sink into each receiving block's ib port.
iib_cp  ib_cp  vss 20u
iib_vco ib_vco vss 100u
iib_cml ib_cml vss 20u

@BLOCKS@

* Wire loads between blocks, as netlists/athalf.spice estimates them.
Ccw_ref    ref    vss 6f
Ccw_fb     fb     vss 4f
Ccw_up     up     vss 1.5f
Ccw_upb    upb    vss 1.5f
Ccw_dn     dn     vss 1.5f
Ccw_dnb    dnb    vss 1.5f
Ccw_vctrl  vctrl  vss 12f
Ccw_outp   outp   vss 6f
Ccw_outn   outn   vss 6f
* fb50 drives one logic input.
cfb50 fb50 vss 5f

.option method=trap
.tran {tmax} {tstop} 0 {tmax}

.control
pre_osdi @OSDI@
run
set wr_singlescale
set numdgt=15
wrdata behaviour.dat v(ref) v(fb) v(vctrl)
.endc
.end
