* Athalf duty-cycle corrector bench: the dcc chain driven like the tank, input duty swept by a DC offset
*
* athalf/dccbench.py builds the deck from this file: this title line, then the corner's
* header and the cells, then `.include netlists/dcc.spice` (the chain), then the rest of this
* file, with its own `.param` lines appended last (the last .param wins). The defaults below
* make the file a complete deck for the typical corner once the header and cells are put in.
*
* Source: the tank, differential, fclk, amplitude amp (single-ended peak) about vcm, through
* rsrc per leg (the tank's source impedance). vofp/vofn add +vos/2 and -vos/2: the DC offset
* between the legs that sets the input duty, 0.5 + asin(vos / (2 amp)) / pi.
* Load: 200 fF on clk_out (the specification, section Build order, "The corrector").
* Currents: the bias block (en at vdd) sinks ib_dcc, ib_cmp and ib_det; its other ports
* sink from vdd. The chain has its own supply source vdcc, so i(vdcc) is the chain's current
* (pair, comparator, driver into 200 fF, detector); the bias block is on vdd.
*
* .control loop: for each of npts points (input duty d_start + k d_step, in %), first a run
* with en low all through (uncorrected, t_raw long), then a run with en rising at t_en
* (corrected, t_cor long); each writes v(sp) v(sn) v(clk_out) i(vdcc) to raw_K.txt, and
* cor_K.txt holds those, dcc_pair's outputs pp and pn and the trim pair's two drain currents.

.param amp=0.66 vcm=1.03 rsrc=150 fclk=2.4e9
.param d_start=35 d_step=2.5 npts=15
.param t_raw=4n t_cor=32n t_en=1n tmax=8.3p

.option method=trap

vdd vdd 0 {vdd}
vdcc vdcc 0 {vdd}

vsp sp0 0 dc {vcm} sin({vcm} {amp} {fclk} 0 0 0)
vsn sn0 0 dc {vcm} sin({vcm} {amp} {fclk} 0 0 180)
vofp sp sp0 dc 0
vofn sn sn0 dc 0
rsp sp inp {rsrc}
rsn sn inn {rsrc}

ven en 0 dc 0 pulse(0 0 {t_en} 100p 100p 1 2)

xbias vdd 0 vdd ib_cp ib_vco ib_cml ib_dcc ib_cmp ib_det bias
vcp vdd ib_cp dc 0
vvco vdd ib_vco dc 0
vcml vdd ib_cml dc 0

xdcc vdcc 0 inp inn clk_out ib_dcc ib_cmp ib_det en dcc
cload clk_out 0 200f

.csparam amp={amp}
.csparam d_start={d_start}
.csparam d_step={d_step}
.csparam npts={npts}
.csparam t_raw={t_raw}
.csparam t_cor={t_cor}
.csparam t_en={t_en}
.csparam tmax={tmax}
.csparam vdd_en={vdd}

* Saved: the legs, clk_out, the chain's current, dcc_pair's outputs (the comparator's
* input) and the drain currents of the trim pair (the devices whose gates are errp and
* errn; athalf/dccbench.py puts the netlist's own names into this line and the trim_p /
* trim_n lines below, so that an extracted dcc_pair serves too).
.save v(sp) v(sn) v(clk_out) i(vdcc) v(xdcc.pp) v(xdcc.pn) @m.xdcc.xpair.xm3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdcc.xpair.xm4.msky130_fd_pr__nfet_01v8_lvt[id]

.control
let k = 0
while k < npts
  let d = d_start + k * d_step
  let vh = amp * sin(pi * (d - 50) / 100)
  let vl = -vh
  alter vofp dc = $&vh
  alter vofn dc = $&vl
  let p0 = 0
  let p1 = 0
  let p2 = t_en
  alter @ven[pulse] = [ $&p0 $&p1 $&p2 100p 100p 1 2 ]
  tran 5p $&t_raw 0 $&tmax
  set fname = raw_{$&k}.txt
  wrdata $fname v(sp) v(sn) v(clk_out) i(vdcc)
  destroy all
  let p1 = vdd_en
  alter @ven[pulse] = [ $&p0 $&p1 $&p2 100p 100p 1 2 ]
  tran 5p $&t_cor 0 $&tmax
  set fname = cor_{$&k}.txt
  let trim_p = abs(@m.xdcc.xpair.xm3.msky130_fd_pr__nfet_01v8_lvt[id])
  let trim_n = abs(@m.xdcc.xpair.xm4.msky130_fd_pr__nfet_01v8_lvt[id])
  wrdata $fname v(sp) v(sn) v(clk_out) i(vdcc) v(xdcc.pp) v(xdcc.pn) trim_p trim_n
  destroy all
  echo dcc point $&k done
  let k = k + 1
end
.endc

.end
