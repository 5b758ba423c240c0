* Behavioural blocks of the loop model (XSPICE and B-sources), one subcircuit a
* block, with the ports of the transistor block that each one stands for
* (doc/blocks.md), so that the loop deck swaps one for the other by name:
*
*   pfd_beh    vdd vss ref fb up upb dn dnb                      (stands for pfd)
*   cp_beh     vdd vss up upb dn dnb vctrl ib hold t0 t1 t2      (stands for cp)
*   lf_beh     vctrl vss                                         (stands for lf)
*   fbdiv_beh  vdd vss inp inn ib fb fb50 fb200                  (stands for netlists/fbdiv)
*
* The oscillator is the Verilog-A model models/vco.va (athalf_vco), compiled by
* OpenVAF. This is a model file, not a block: ideal sources and behavioural
* elements belong here and nowhere in blocks/.
*
* Levels. Logic inputs are taken relative to the supply: a B-source forms
* (V(in) - V(vss)) / (V(vdd) - V(vss)) and an adc_bridge compares that with the
* parameter vth (a fraction of the supply). Logic outputs leave a dac_bridge as
* 0..1 with edges of tr and are scaled back onto vss..vdd by a B-source, through
* rout. Every XSPICE gate's rise, fall and delay is set here (the code models
* default to 1 ns).
*
* Edge timing. adc_bridge looks at its input only at the simulator's time
* points, so an edge is seen at the first time point after it crosses vth: up to
* a whole time step late. Two Verilog-A step bounds (models/vco.va) keep that
* error at 0.2 ps or less: the oscillator puts a time point 0.1 ps after each of
* its zero crossings (athalf_vco, tedge), and the PFD bounds the step to hfine
* (0.2 ps) or less while either input is within 0.25 of the supply from its
* threshold (athalf_pacer), so its thresholds are crossed between time points
* hfine apart. The window is wider than a maximum step (8.3 ps) for every edge
* of 20 ps or slower, so no edge can step over it. Both models come
* from build/models/vco.osdi, which a deck loads with pre_osdi.

* ---------------------------------------------------------------------------
* Tri-state PFD: two D flip-flops clocked by ref and fb with D high, reset
* together by the AND of their outputs through an explicit reset delay.
*   vth   input threshold, fraction of the supply
*   tck   clock-to-output delay of each flip-flop (s)
*   trst  reset delay: the AND's output to the flip-flops' reset (s); with the
*         flip-flops' reset delay it sets the overlap pulse on up and dn
*   tr    output edge (rise and fall) (s)
*   rout  output resistance (ohm)
*   hfine time step while an input crosses its threshold (s)
.subckt pfd_beh vdd vss ref fb up upb dn dnb vth=0.5 tck=20p trst=100p tr=20p rout=50 hfine=0.2p
.model pfd_pace athalf_pacer(vlo={vth-0.25} vhi={vth+0.25} hfine={hfine})
.model pfd_adc adc_bridge(in_low={vth} in_high={vth} rise_delay=1e-12 fall_delay=1e-12)
.model pfd_dff d_dff(clk_delay={tck} set_delay={tck} reset_delay={tck} rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model pfd_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model pfd_del d_buffer(rise_delay={trst} fall_delay={trst})
.model pfd_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={tr} t_fall={tr})
.model pfd_hi d_pullup
.model pfd_lo d_pulldown
Bnref nref 0 V=(V(ref)-V(vss))/(V(vdd)-V(vss))
Bnfb  nfb  0 V=(V(fb)-V(vss))/(V(vdd)-V(vss))
Npref nref 0 pfd_pace
Npfb  nfb  0 pfd_pace
Ain   [nref nfb] [dref dfb] pfd_adc
Ahi   dhi pfd_hi
Alo   dlo pfd_lo
Aup   dhi dref dlo drst dup dupb pfd_dff
Adn   dhi dfb  dlo drst ddn ddnb pfd_dff
Aand  [dup ddn] dboth pfd_and
Adel  dboth drst pfd_del
Aout  [dup dupb ddn ddnb] [aup aupb adn adnb] pfd_dac
Bup   up1  0 V=V(vss)+V(aup)*(V(vdd)-V(vss))
Bupb  upb1 0 V=V(vss)+V(aupb)*(V(vdd)-V(vss))
Bdn   dn1  0 V=V(vss)+V(adn)*(V(vdd)-V(vss))
Bdnb  dnb1 0 V=V(vss)+V(adnb)*(V(vdd)-V(vss))
Rup   up1  up  {rout}
Rupb  upb1 upb {rout}
Rdn   dn1  dn  {rout}
Rdnb  dnb1 dnb {rout}
.ends pfd_beh

* ---------------------------------------------------------------------------
* Charge pump: a current icp into vctrl while up is high, out of it while dn is
* high (the two cancel exactly when both are high), scaled by the trim code
* t2..t0 (default 100 = 4: the nominal icp) by trim_lsb per code step. Each
* current fades out smoothly within vsat of its rail (compliance). hold high
* stops the pump and pulls vctrl to vpark through gpark. ib is the diode end of
* the pump's reference (doc/blocks.md): here a resistor to vdd.
*   icp       nominal pump current (A)
*   trim_lsb  current step per trim code step, fraction of icp
*   vsat      compliance: distance from a rail where the current has halved (V)
*   vpark     voltage that hold parks vctrl at (V); gpark its conductance (S)
.subckt cp_beh vdd vss up upb dn dnb vctrl ib hold t0 t1 t2 icp=100u trim_lsb=0.125 vsat=0.15 vpark=0.85 gpark=1m
Bu   nu   0 V=min(max((V(up)-V(vss))/(V(vdd)-V(vss)),0),1)
Bd   nd   0 V=min(max((V(dn)-V(vss))/(V(vdd)-V(vss)),0),1)
Bh   nh   0 V=min(max((V(hold)-V(vss))/(V(vdd)-V(vss)),0),1)
Bcode ncode 0 V=u(V(t0)-V(vss)-0.5*(V(vdd)-V(vss)))+2*u(V(t1)-V(vss)-0.5*(V(vdd)-V(vss)))+4*u(V(t2)-V(vss)-0.5*(V(vdd)-V(vss)))
Bpump vss vctrl I={icp}*(1+{trim_lsb}*(V(ncode)-4))*(1-V(nh))*(V(nu)*0.5*(1+tanh((V(vdd)-V(vctrl)-{vsat})/0.02))-V(nd)*0.5*(1+tanh((V(vctrl)-V(vss)-{vsat})/0.02)))
Bpark vctrl vss I=V(nh)*{gpark}*(V(vctrl)-V(vss)-{vpark})
Rib  vdd ib 10k
.ends cp_beh

* ---------------------------------------------------------------------------
* Loop filter: r in series with c1, and c2, from vctrl to vss (ideal parts: the
* transistor-level block uses res_high_po and cap_mim_m3_1).
.subckt lf_beh vctrl vss r=24.13k c1=5.863p c2=0.3909p
R1 vctrl mid {r}
C1 mid vss {c1}
C2 vctrl vss {c2}
.ends lf_beh

* ---------------------------------------------------------------------------
* Feedback divider: the oscillator's differential output (zero crossings of
* inp - inn) divided by 12 (high for 6 input cycles) into fb, and fb divided by
* 4 into fb50; fb200 is fb's copy (its own output). ib is the diode end of the divider's reference: a resistor to vdd.
*   tdiv   the divider's delay, input edge to output edge (s)
*   count  initial count of the divide-by-12 (0..11): shifts fb's first edge
*   vpace  with a transistor oscillator (no step bound of its own): step bound to
*          hfine or less while |inp - inn| < vpace (V); 0 (the default) turns it off
*   tr     output edge (s), 50 ps like the bench's reference, so that a transistor
*          PFD sees its two inputs with equal edges; rout output resistance (ohm)
.subckt fbdiv_beh vdd vss inp inn ib fb fb50 fb200 tdiv=20p count=0 tr=50p rout=50 vpace=0 hfine=0.2p
.model fbd_pace athalf_pacer(vlo={-vpace} vhi={vpace} hfine={hfine})
.model fbd_adc adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
.model fbd_div12 d_fdiv(div_factor=12 high_cycles=6 i_count={count} rise_delay={tdiv} fall_delay={tdiv})
.model fbd_div4 d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay={tdiv} fall_delay={tdiv})
.model fbd_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={tr} t_fall={tr})
Bdiff ndiff 0 V=V(inp)-V(inn)
Npace ndiff 0 fbd_pace
Ain   [ndiff] [dclk] fbd_adc
Adiv  dclk dfb fbd_div12
Adiv4 dfb dfb50 fbd_div4
Aout  [dfb dfb50 dfb] [afb afb50 afb200] fbd_dac
Bfb   fb1   0 V=V(vss)+V(afb)*(V(vdd)-V(vss))
Bfb50 fb501 0 V=V(vss)+V(afb50)*(V(vdd)-V(vss))
Bfb200 fb2001 0 V=V(vss)+V(afb200)*(V(vdd)-V(vss))
Rfb   fb1   fb   {rout}
Rfb50 fb501 fb50 {rout}
Rfb200 fb2001 fb200 {rout}
Rib   vdd ib 10k
.ends fbdiv_beh
