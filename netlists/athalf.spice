* athalf: the whole macro. Every block of the loop and of the corrector, the
* coil, the divide-by-4 of the reference, and the wire loads of the nets
* between blocks.
*
* Ports (doc/blocks.md):
*   vdd vss    1.8 V supply (1.71 to 1.89 V)
*   ref        200 MHz reference, rail to rail (input)
*   clk_out    2.40 GHz corrected clock, rail to rail, into the user's 200 fF (output)
*   clk50      50 MHz logic clock, the reference divided by 4 (output)
*   fb50       50 MHz copy of the feedback clock (output, to the lock detector)
*   fb200      200 MHz copy of the feedback clock, div3_cmos's second output
*              (output, to the band search; the PFD's fb does not carry it)
*   bias_en    high: bias on (input, from the logic)
*   hold       high: pump stopped and vctrl parked mid-range for band search (input)
*   dcc_en     high: corrector loop on; low: errp = errn, no correction (input)
*   b0..b3     band code, binary, higher code lower frequency (inputs)
*   t0..t2     pump trim code, binary, default 100 (inputs)
*   pok        high: at the last pair of edges fb's came within the lock sampler's
*              thresholds of ref's, -tau_lead < t_fb - t_ref < tau_lag (output, to the logic)
*
* This level holds no device of its own: only the blocks, the coil's model
* and the cw_ wire loads (estimated: about 0.1 fF per um of minimum-width
* metal 1 to 3 over substrate, lengths from the floor plan below).
* Floor plan assumed for the estimates: tank, coil and bank in one corner
* (coil about 200 um across); the feedback divider and the corrector sit on
* either side of the tank, each within 50 um of it; pfd, cp and lf beside the
* divider, bias in the middle, within 150 um of each block it feeds.
*
* The level above (the bench or the user's netlist) includes the cells,
* models/coil.spice, netlists/fbdiv.spice and netlists/dcc.spice.

.subckt athalf vdd vss ref clk_out clk50 fb50 fb200 bias_en hold dcc_en b0 b1 b2 b3 t0 t1 t2 pok
xbias  vdd vss bias_en ib_cp ib_vco ib_cml ib_dcc ib_cmp ib_det bias
xpfd   vdd vss ref fb up upb dn dnb pfd
xls    vdd vss ref fb up dn pok lock_sampler
xcp    vdd vss up upb dn dnb vctrl ib_cp hold t0 t1 t2 cp
xlf    vctrl vss lf
xvco   vdd vss outp outn vctrl ib_vco vco
xbank  vdd vss outp outn b0 b1 b2 b3 bank
xcoil  outp outn coil
xfbdiv vdd vss outp outn ib_cml fb fb50 fb200 fbdiv
xdcc   vdd vss outp outn clk_out ib_dcc ib_cmp ib_det dcc_en dcc
* Reference divide-by-4 for the logic clock.
xrd1   vdd vss ref ref2 div2_tspc
xrd2   vdd vss ref2 clk50 div2_tspc

* Wire loads between blocks.
* ref: pad side to pfd and to the divide-by-4, about 60 um.
Ccw_ref    ref    vss 6f
* fb: divider output to the pfd, about 40 um.
Ccw_fb     fb     vss 4f
* up/upb/dn/dnb: pfd beside the pump, about 15 um each.
Ccw_up     up     vss 1.5f
Ccw_upb    upb    vss 1.5f
Ccw_dn     dn     vss 1.5f
Ccw_dnb    dnb    vss 1.5f
* vctrl: pump and filter to the varactors across the tank, about 120 um.
Ccw_vctrl  vctrl  vss 12f
* Tank nodes: from the coil's ports to the divider and corrector inputs,
* about 60 um each way on wide metal 3 (0.1 fF/um with fringe).
Ccw_outp   outp   vss 6f
Ccw_outn   outn   vss 6f
* Reference currents: bias to each block, about 150 um each (quiet DC lines).
Ccw_ib_cp  ib_cp  vss 15f
Ccw_ib_vco ib_vco vss 15f
Ccw_ib_cml ib_cml vss 15f
Ccw_ib_dcc ib_dcc vss 15f
Ccw_ib_cmp ib_cmp vss 15f
Ccw_ib_det ib_det vss 15f
* Logic clock path: between the two reference dividers and to the logic, about 30 um.
Ccw_ref2   ref2   vss 3f
Ccw_clk50  clk50  vss 3f
* fb200: the divider's edge to the logic, about 30 um (as clk50).
Ccw_fb200  fb200  vss 3f
* pok: the lock sampler beside the pfd to the logic, about 100 um (as the control lines).
Ccw_pok    pok    vss 10f
* Control lines from the logic, about 100 um each (static during a run).
Ccw_bias_en bias_en vss 10f
Ccw_hold   hold   vss 10f
Ccw_dcc_en dcc_en vss 10f
Ccw_b0     b0     vss 10f
Ccw_b1     b1     vss 10f
Ccw_b2     b2     vss 10f
Ccw_b3     b3     vss 10f
Ccw_t0     t0     vss 10f
Ccw_t1     t1     vss 10f
Ccw_t2     t2     vss 10f
.ends athalf
