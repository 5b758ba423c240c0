* athalf_model: the behavioural model of the whole macro, with the ports of
* netlists/athalf.spice, so that a bench drives it exactly as it drives the transistors:
*
*   .subckt athalf_model vdd vss ref clk_out clk50 fb50 fb200 bias_en hold dcc_en b0 b1 b2 b3 t0 t1 t2 pok
*
* This is a model file, not a block: ideal sources and behavioural elements belong here and
* nowhere in blocks/. Its figures come as global .param lines (names m_*) from
* athalf.behaviour.model_params(measured), measured = athalf.blockparams.measure(...) at the
* same corner. A deck also needs: the corner's kit models and the cell lf (the filter is the
* real block, res_high_po and cap_mim_m3_1), models/behaviour.spice is NOT needed, and
* build/models/vco.osdi loaded with pre_osdi (athalf_osc, athalf_pacer,
* athalf_ports, athalf_outs, athalf_pump, athalf_dcc). The levels, the pump and park, the
* corrector and the output levels are those Verilog-A modules, not behavioural sources: a
* B-source's expression tree cost ngspice about 3 us an iteration, most of a run's time (the
* model bench's step run at tt: 4.5 against 3.1 CPU s, ngspice rusage on the same deck).
*
* Blocks (each with the transistor block's measured figure that sets it):
*   bias      bias_en through a delay of m_tbias (blockparams bias_start_s: enable to every
*             current within 5 %), then a ramp of m_tben, gives ben (0..1): the pump's current,
*             the park buffer's current, the oscillator's amplitude and the corrector's
*             detector all scale with it
*   osc       athalf_osc (models/vco.va): per band code a quadratic in vctrl through the
*             frequencies measured at the vctrl points (blockparams band_f_hz), held at the
*             table's end values outside its span m_vmin..m_vmax (0.40..1.30 V): the model
*             does not extrapolate past the measured table (neither blockparams nor the vco
*             bench measures a point beyond it), so below 0.40 V and above 1.30 V its
*             frequency stays at the band's value there whatever vctrl does (Kvco 0), where
*             the transistor oscillator goes on tuning; its amplitude m_amp and common
*             mode m_vcm; b0..b3 read as voltages. The supply pushes the frequency by
*             m_kpush (V(vdd) - V(vss) - m_vsup0): m_kpush the transistor oscillator's
*             pushing at the lock band and vctrl (blockparams vco_push_hz_per_v, vdd -5 %
*             and +5 %), m_vsup0 the supply of the measured table (the corner's), so that
*             a droop on the model's vdd moves its frequency as the transistors'
*   fbdiv     the divide-by-12 of the oscillator's crossings, counted in its phase:
*             athalf_osc's fbq (high over 6 of each 12 cycles of the phase from m_pfb)
*             through an adc_bridge (each crossing timed within 0.1 ps by athalf_osc's step
*             bound), then an XSPICE delay m_tdiv that makes the oscillator crossing to fb
*             edge delay the measured fb_delay_s; then fb divided by 4 into fb50 (delay
*             m_t50); fb200 is fb itself (the transistor divider's copy of fb, div3_cmos's
*             aux). The 2.4 GHz outputs outp and outn are not resolved (no time point at
*             their crossings): nothing in the model reads them
*   pfd       two XSPICE D flip-flops clocked by ref and by fb (digital: fb never leaves the
*             event domain, so its edge is exact), reset by their AND through m_trst; ref is
*             read by an adc_bridge whose input athalf_pacer paces to m_hfine or less near its
*             threshold
*   cp        up and dn (0..1, edges m_tpulse) switch m_icp (blockparams icp_gain_a: the PFD
*             and pump's gain near zero phase error, with the real bias at the corner) into
*             vctrl, scaled by the trim code t2..t0 as the transistor pump is,
*             1 + m_lsb (code - 4). Each current fades out at its measured edges as the
*             transistor pump's does (athalf_pump in models/vco.va states the law): up is
*             90 % of its value at vctrl = m_vupmax (blockparams icp_up_max_v, where the
*             transistor pump's up current has fallen 10 % below its value at 0.85 V going
*             up); dn is 90 % of its value at m_vdnmin (icp_dn_min_v, the same fall going
*             down towards ground) and at m_vdnmax (icp_dn_max_v, the same fall going up
*             from 0.85 V: the transistor pump's dn current stops above about 1.35 V at
*             tt). Each falls on beyond its edge as a tanh step whose 90 % point is the
*             measured one (atanh(0.8) = 1.0986 widths off its middle) and whose width is
*             the one fitted to the transistor pump's current on that side at the corner:
*             m_wupmax, m_wdnmin, m_wdnmax (blockparams icp_up_max_fade_v,
*             icp_dn_min_fade_v, icp_dn_max_fade_v). At the rails each current is also
*             zero: up times tanh((vdd - vctrl)/5 mV), dn times tanh((vctrl - vss)/5 mV),
*             each reversed past its rail, so the pump holds vctrl between vss and vdd: with
*             up stuck on vctrl stops at vdd (the fades alone leave a share of the current
*             at and past vdd, and vctrl then went on rising past the rail). hold high
*             stops the pump and drives vctrl to m_vpark with a current of at most m_ipark
*             and a conductance of m_gpark near it, that drive following hold through a
*             first-order lag of m_tpark (blockparams park_v, park_i_a, park_g_s,
*             park_tau_s, fitted to the transistor pump's park transient on the real filter)
*   lf        the real block blocks/lf.spice (instance xlf); m_cx on vctrl, the pump's
*             output and the wires (blockparams c_cp_out_f and 12 fF); the oscillator's
*             tuning line: m_rt (blockparams r_tune_ohm) from vctrl to vtune, and on vtune
*             the varactors' m_cvar (blockparams c_var_f); the oscillator reads vtune
*   ref / 4   clk50: an XSPICE divide-by-4 of ref (delay m_t50)
*   lock sampler  the twin of blocks/lock_sampler.spice on the PFD's digital nodes: dref
*             delayed by m_tau_lag + m_tck clocks a D flop of ddn (A), dfb delayed by
*             m_tau_lead + m_tck clocks a D flop of dup (B); pok = A and B. The model's ddn
*             and dup rise m_tck after their clock's edge, so A is high when fb's edge came
*             no later than m_tau_lag after ref's and B when ref's came no later than
*             m_tau_lead after fb's: the transistor sampler's thresholds tau_lag_s and
*             tau_lead_s (blockparams "sampler", behaviour.model_params). pok leaves through
*             a dac_bridge (edges m_tout) and athalf_outs and 50 ohm, as fb50 does
*   dcc       the corrector as a first-order loop in duty cycle: nerr stands for errp - errn
*             (V) on m_cdcc; the detector puts -m_gdet (D - m_d0) into it (A per unit duty,
*             D the output duty, m_d0 the detector's own balance point) while dcc_en is high
*             and the bias runs; dcc_en low pulls it to 0 in m_tbyp (errp = errn). The output
*             duty is D = m_draw + m_kdcc nerr (m_draw the uncorrected duty, m_kdcc the trim
*             pair's duty per volt), clamped to 0.02..0.98. Time constant
*             m_cdcc / (m_gdet m_kdcc).
*   clk_out   a duty node, not a 2.4 GHz clock (so that the simulator need not resolve the
*             oscillator's wave): V(clk_out) = vss + ben D (vdd - vss), the mean of a rail to
*             rail clock of duty D, through 50 ohm
* Inputs (ref, bias_en, hold, dcc_en, b*, t*) draw no current; outputs (clk50, fb50,
* fb200, clk_out, pok) leave through 50 ohm. Internal nodes that a bench may probe: xNAME.vctrl,
* xNAME.nduty (duty, 0..1), xNAME.nerr, xNAME.nben (0..1), and the digital nodes
* xNAME.dfb (fb) and xNAME.dref (ref as the PFD reads it), whose exact event times
* `eprint` gives (fb has no analog node: each analog edge costs the simulator some ten
* time points).
* Every XSPICE gate's delay and edge is set here (the code models default to 1 ns).
* Initial state: global params m_pfb (the phase, cycles, at which fb first rises: crossing
* number m_pfb - 1) and m_phase0 (the oscillator's phase at t = 0, cycles) place the first fb
* edge; athalf.behaviour.model_params gives m_pfb from a divide-by-12's initial count.
.subckt athalf_model vdd vss ref clk_out clk50 fb50 fb200 bias_en hold dcc_en b0 b1 b2 b3 t0 t1 t2 pok
* ---- levels: inputs as fractions of the supply
* (athalf_ports, models/vco.va: bias_en and hold clamped to 0..1, dcc_en through a tanh step
* of width 0.05 at half the supply, the trim code t0 + 2 t1 + 4 t2, ref unclamped)
.model m_ports athalf_ports wden=0.05
Nports nbe nh nden ncode nref bias_en hold dcc_en t0 t1 t2 ref vdd vss 0 m_ports
* ---- digital models (every delay and edge set)
.model m_adc_half adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
.model m_adc_zero adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
.model m_bias_del d_buffer(rise_delay={m_tbias} fall_delay=1e-9)
.model m_dac_ben dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise={m_tben} t_fall=10e-9)
.model m_dff d_dff(clk_delay={m_tck} set_delay={m_tck} reset_delay={m_tck} rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model m_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model m_rst d_buffer(rise_delay={m_trst} fall_delay={m_trst})
.model m_dac_pfd dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise={m_tpulse} t_fall={m_tpulse})
.model m_fbdel d_buffer(rise_delay={m_tdiv} fall_delay={m_tdiv})
.model m_div4 d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay={m_t50} fall_delay={m_t50})
.model m_dac_out dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise={m_tout} t_fall={m_tout})
.model m_hi d_pullup
.model m_lo d_pulldown
.model m_pace athalf_pacer vlo=0.25 vhi=0.75 hfine={m_hfine}
* ---- bias: enable delay
Abe  [nbe] [dbe] m_adc_half
Abd  dbe dben m_bias_del
Aben [dben] [aben] m_dac_ben
* ---- oscillator
.model m_osc athalf_osc
+ fa0={m_fa0} fa1={m_fa1} fa2={m_fa2} fa3={m_fa3} fa4={m_fa4} fa5={m_fa5} fa6={m_fa6} fa7={m_fa7}
+ fa8={m_fa8} fa9={m_fa9} fa10={m_fa10} fa11={m_fa11} fa12={m_fa12} fa13={m_fa13} fa14={m_fa14} fa15={m_fa15}
+ fb0={m_fb0} fb1={m_fb1} fb2={m_fb2} fb3={m_fb3} fb4={m_fb4} fb5={m_fb5} fb6={m_fb6} fb7={m_fb7}
+ fb8={m_fb8} fb9={m_fb9} fb10={m_fb10} fb11={m_fb11} fb12={m_fb12} fb13={m_fb13} fb14={m_fb14} fb15={m_fb15}
+ fc0={m_fc0} fc1={m_fc1} fc2={m_fc2} fc3={m_fc3} fc4={m_fc4} fc5={m_fc5} fc6={m_fc6} fc7={m_fc7}
+ fc8={m_fc8} fc9={m_fc9} fc10={m_fc10} fc11={m_fc11} fc12={m_fc12} fc13={m_fc13} fc14={m_fc14} fc15={m_fc15}
+ vmid={m_vmid} vmin={m_vmin} vmax={m_vmax} vth={m_vth} amp={m_amp} vcm={m_vcm} phase0={m_phase0}
+ pfb={m_pfb} ndiv=12 nhigh=6 wave=0 kpush={m_kpush} vsup0={m_vsup0}
Nosc outp outn fbq vtune b0 b1 b2 b3 nben vdd vss m_osc
* ---- feedback divider (its count is the oscillator's phase: fbq) and the divide-by-4 of ref
Aosc  [fbq] [dfbq] m_adc_zero
Adiv  dfbq dfb m_fbdel
Adiv4 dfb dfb50 m_div4
Npref nref 0 m_pace
Aref  [nref] [dref] m_adc_half
Aclk4 dref dclk50 m_div4
Aout  [dfb50 dclk50 dfb] [afb50 aclk50 afb200] m_dac_out
* (athalf_outs, models/vco.va: vss + a (vdd - vss) each, and the bias's level nben = vss + aben)
.model m_outs athalf_outs
Nouts fb50x clk50x fb200x nben afb50 aclk50 afb200 aben vdd vss 0 m_outs
Rfb50  fb50x  fb50  50
Rclk50 clk50x clk50 50
Rfb200 fb200x fb200 50
* ---- PFD
Ahi  dhi m_hi
Alo  dlo m_lo
Aup  dhi dref dlo drst dup dupb m_dff
Adn  dhi dfb  dlo drst ddn ddnb m_dff
Aand [dup ddn] dboth m_and
Adel dboth drst m_rst
Aud  [dup ddn] [aup adn] m_dac_pfd
* ---- lock sampler: the transistor sampler's twin (its thresholds m_tau_lag, m_tau_lead)
.model m_lag d_buffer(rise_delay={m_tau_lag + m_tck} fall_delay={m_tau_lag + m_tck})
.model m_lead d_buffer(rise_delay={m_tau_lead + m_tck} fall_delay={m_tau_lead + m_tck})
Alag  dref dreflag m_lag
Alead dfb dfblead m_lead
Asa  ddn dreflag dlo dlo dsa dsab m_dff
Asb  dup dfblead dlo dlo dsb dsbb m_dff
Apok [dsa dsb] dpok m_and
Apokd [dpok] [apok] m_dac_out
Npok pokx pokn1 pokn2 pokn3 apok 0 0 0 vdd vss 0 m_outs
Rpok pokx pok 50
* ---- pump and hold park (currents into vctrl)
.model m_pump athalf_pump icp={m_icp} lsb={m_lsb} vupmax={m_vupmax} vdnmin={m_vdnmin} vdnmax={m_vdnmax}
+ wupmax={m_wupmax} wdnmin={m_wdnmin} wdnmax={m_wdnmax}
+ ipark={m_ipark} gpark={m_gpark} vpark={m_vpark} tpark={m_tpark}
Npump vctrl vss aup adn nben ncode nh vdd 0 m_pump
* ---- loop filter: the real block, and the varactors', pump's and wires' capacitance
xlf vctrl vss lf
Cx  vctrl vss {m_cx}
Rt  vctrl vtune {m_rt}
Cvar vtune vss {m_cvar}
* ---- corrector: a first-order loop in duty
Cdcc nerr 0 {m_cdcc}
.model m_dcc athalf_dcc gdet={m_gdet} d0={m_d0} cdcc={m_cdcc} tbyp={m_tbyp} draw={m_draw} kdcc={m_kdcc}
Ndcc nerr nduty clkx nben nden vdd vss 0 m_dcc
Rclk clkx clk_out 50
.ends athalf_model
