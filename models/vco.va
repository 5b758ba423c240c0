// athalf_vco: behavioural voltage-controlled oscillator of the loop model.
//
// Compiled by OpenVAF into build/models/vco.osdi and loaded in ngspice with
// `pre_osdi` in a .control block; instanced as `N<name> outp outn vctrl vss <model>`
// with `.model <model> athalf_vco f0=... kvco=...`.
//
// Ports
//   outp, outn  differential output, vcm +/- amp*sin(2 pi phase), through rout (outputs)
//   vctrl       control voltage, no current drawn (input)
//   vss         reference of every voltage (ground)
//
// Phase is a continuous state: the internal node `phase` holds the oscillator's
// phase in cycles (1 V = 1 cycle) and integrates the frequency through ddt:
//     d phase / dt = f(vctrl) = max(fmin, f0 + kvco (vctrl - v0)).
// The outputs are smooth functions of that node, so nothing in this model
// switches (no cross, timer, transition, idtmod or absdelay: OpenVAF compiles
// them for continuous time only and they give wrong results).
// In the operating point ($abstime = 0) the frequency term is off and a unit
// conductance ties the phase node to 0; in the transient the conductance is
// off, so the node integrates the frequency exactly (no leak).
//
// Edge timing: with tedge > 0 the model bounds each time step so that the
// simulator puts a time point tedge after every zero crossing of the phase
// (every half cycle), and one more tedge later when a time point falls less
// than tedge past a crossing, where the output node (rout into its load: 1 ohm
// and tens of fF, under 0.1 ps) may still lag. A converter that samples the
// output at the simulator's time points (XSPICE adc_bridge) then sees each
// crossing within 2 tedge (mostly within tedge), instead of within a whole
// time step. No step is bounded below tedge. tedge = 0 turns this off.
`include "disciplines.vams"
`include "constants.vams"

module athalf_vco(outp, outn, vctrl, vss);
    inout outp, outn, vctrl, vss;
    electrical outp, outn, vctrl, vss;
    electrical phase;

    parameter real f0 = 2.40e9 from (0:inf);        // Hz at vctrl = v0
    parameter real kvco = 150e6;                    // Hz/V, positive: vctrl up, frequency up
    parameter real v0 = 0.85;                       // V
    parameter real amp = 0.5 from [0:inf);          // V, amplitude of each side
    parameter real vcm = 0.9;                       // V, common mode of outp and outn
    parameter real fmin = 0.1e9 from (0:inf);       // Hz, the frequency never falls below this
    parameter real phase0 = 0.0;                    // cycles, phase offset of the outputs at t = 0
    parameter real rout = 1 from (0:inf);           // ohm, output resistance of each side
    parameter real tedge = 0.1e-12 from [0:inf);    // s, time point this long after each crossing

    real f, run, ph, since;

    analog begin
        f = max(fmin, f0 + kvco * (V(vctrl, vss) - v0));
        run = ($abstime > 0) ? 1.0 : 0.0;
        // Unit capacitance scaled by 1/f0 so that the node's current is of order 1 A.
        I(phase, vss) <+ (ddt(V(phase, vss)) - run * f) / f0 + (1.0 - run) * V(phase, vss);
        ph = V(phase, vss) + phase0;
        I(outp, vss) <+ (V(outp, vss) - vcm - amp * sin(`M_TWO_PI * ph)) / rout;
        I(outn, vss) <+ (V(outn, vss) - vcm + amp * sin(`M_TWO_PI * ph)) / rout;
        if (tedge > 0) begin
            // time since the last half-cycle crossing of the phase, at the present frequency
            since = (2.0 * ph - floor(2.0 * ph)) / (2.0 * f);
            if (since < tedge)
                // just past a crossing (the output node may not have crossed yet): one
                // more time point, tedge later
                $bound_step(tedge);
            else
                // the next time point tedge after the next crossing
                $bound_step(1.0 / (2.0 * f) - since + tedge);
        end
    end
endmodule

// athalf_pacer: a time-step bound for the edges that an XSPICE adc_bridge reads.
//
// Ports: in (watched, draws no current), vss (reference).
// While V(in) lies strictly between vlo and vhi (an edge in progress), the
// simulator's step is bounded to hfine or less, so that a converter reading `in` at
// the time points sees its threshold crossing within hfine. Outside that
// window it bounds nothing. An edge that starts at a breakpoint (a pwl vertex,
// a dac_bridge ramp) or rises smoothly (a transistor's output) always has a
// time point inside the window, so it can't be stepped over.
module athalf_pacer(in, vss);
    inout in, vss;
    electrical in, vss;
    parameter real vlo = 0.02;
    parameter real vhi = 0.98;
    parameter real hfine = 0.1e-12 from (0:inf);
    real x, u;
    analog begin
        x = V(in, vss);
        I(in, vss) <+ 0.0;
        // The bound varies between hfine/2 and hfine with time (golden-ratio sequence),
        // so that the time points never form a regular grid: on a grid of exactly hfine
        // an XSPICE event scheduled a whole number of hfine after a time point (a gate
        // delay of 20 ps after a 0.1 ps grid) fell 1e-23 s from a grid point, and
        // ngspice stopped with "timestep too small".
        u = 0.6180339887 * $abstime / hfine;
        if (x > vlo && x < vhi)
            $bound_step(hfine * (0.5 + 0.5 * (u - floor(u))));
    end
endmodule

// athalf_osc: the oscillator of the macro's model (models/athalf_model.spice), with its
// band code, its bias and the feedback divider's count, all in phase.
//
// Ports
//   outp, outn  vcm +/- en amp sin(2 pi phase) each, through rout (outputs); no
//               capacitance of its own. With wave = 0 (the model's setting: no bench of the
//               model reads them) nothing puts a time point at their crossings, so the
//               simulator does not resolve the 2.4 GHz wave; wave = 1 puts one tedge after
//               each of their crossings, as the divider's output below has
//   fbq         the divide-by-ndiv of the phase, through rout (output): en amp times a
//               half sine over the nhigh cycles from each phase = pfb (mod ndiv), a negative
//               one over the ndiv - nhigh after, less (1 - en) off / 2: it rises through
//               zero on the oscillator's rising crossings number pfb - 1, pfb - 1 + ndiv,
//               ... (the outputs' rising crossings come at whole cycles of the phase) and
//               falls through zero nhigh cycles later; a converter reading it at the time
//               points (XSPICE adc_bridge, threshold 0) gives the divider's edges, the
//               divider's delay after that (a digital delay in the model)
//   vctrl       control voltage, no current drawn (input)
//   b0..b3      band code bits, voltages against vss, read against the threshold vth
//               (inputs, no current drawn)
//   en          0..1 V: the bias's enable (input): the amplitude is en x amp; while en is
//               below 0.5 the outputs sit at outp - outn = -off (no crossings)
//   vdd         the supply (input, no current drawn): the frequency's pushing term reads
//               V(vdd, vss)
//   vss         reference of every voltage (ground)
//
// Frequency: each of the 16 band codes has its own quadratic in vctrl, through the points
// that athalf/blockparams.py measures on the transistor oscillator (athalf/behaviour.py,
// model_params, gives the coefficients), plus the supply's pushing:
//     f(code, vctrl, vdd) = fa + fb x + fc x^2 + kpush (V(vdd, vss) - vsup0),
//     x = vctrl - vmid,
// inside the measured table's span [vmin, vmax] (0.40 to 1.30 V: blockparams' and the vco
// bench's points both stop there); outside it the quadratic's part stays at the span's end
// (x clamped to vmin - vmid .. vmax - vmid): the model does not extrapolate past what was
// measured, so its frequency does not move with vctrl below vmin or above vmax, and a loop
// that needs a vctrl outside the table does not lock there; never below fmin. kpush
// (Hz/V) is the transistor oscillator's supply pushing at the lock band and vctrl
// (blockparams vco_push_hz_per_v: vdd -5 % and +5 %), vsup0 the supply at which the table
// was measured (the corner's), so that at vsup0 the table holds as measured. The
// bits are read smoothly, s_k = (1 + tanh((V(bk) - vth) / vw)) / 2, and the coefficients
// are the sum over the codes of each code's weight (the product of s_k or 1 - s_k over its
// bits): at steady logic levels that is exactly one code's quadratic.
// Phase: a continuous state, as in athalf_vco (d phase/dt = f; no cross, timer, transition,
// idtmod or absdelay: OpenVAF compiles them for continuous time only). The internal node
// holds its excess over fnorm t, so phase = V(phase) + fnorm t + phase0 (cycles; V(phase)
// = 0 at t = 0). The divider is a function of the same state: the count of the oscillator's
// rising crossings since the one before pfb is floor(phase - pfb + 1) modulo ndiv, and fbq
// is high for the first nhigh of each ndiv (the XSPICE divide-by-ndiv with high_cycles =
// nhigh that it stands for, from the oscillator's crossings: the model no longer turns each
// 2.4 GHz crossing into an event).
// Edge timing: while the oscillator runs (en above 0.5) a time point tedge after each zero
// crossing of fbq (two every ndiv cycles: 0.4 a nanosecond at 2.4 GHz and ndiv = 12), so
// that an adc_bridge reading fbq at the time points sees each crossing within tedge. With
// no capacitance on the output the node follows the phase at once, so no second point is
// asked for just past a crossing. Between crossings nothing bounds the step (from a point
// that landed there the bound is half a divided period: no short steps, which cost
// several more each since the simulator grows a step by at most twice the last one).
module athalf_osc(outp, outn, fbq, vctrl, b0, b1, b2, b3, en, vdd, vss);
    inout outp, outn, fbq, vctrl, b0, b1, b2, b3, en, vdd, vss;
    electrical outp, outn, fbq, vctrl, b0, b1, b2, b3, en, vdd, vss;
    electrical phase;
    // fa0..fa15: Hz, band code's frequency at vctrl = vmid
    parameter real fa0 = 2.72e+09;
    parameter real fa1 = 2.68e+09;
    parameter real fa2 = 2.64e+09;
    parameter real fa3 = 2.6e+09;
    parameter real fa4 = 2.56e+09;
    parameter real fa5 = 2.52e+09;
    parameter real fa6 = 2.48e+09;
    parameter real fa7 = 2.44e+09;
    parameter real fa8 = 2.4e+09;
    parameter real fa9 = 2.36e+09;
    parameter real fa10 = 2.32e+09;
    parameter real fa11 = 2.28e+09;
    parameter real fa12 = 2.24e+09;
    parameter real fa13 = 2.2e+09;
    parameter real fa14 = 2.16e+09;
    parameter real fa15 = 2.12e+09;
    // fb0..fb15: Hz/V, its slope there
    parameter real fb0 = 170e6;
    parameter real fb1 = 170e6;
    parameter real fb2 = 170e6;
    parameter real fb3 = 170e6;
    parameter real fb4 = 170e6;
    parameter real fb5 = 170e6;
    parameter real fb6 = 170e6;
    parameter real fb7 = 170e6;
    parameter real fb8 = 170e6;
    parameter real fb9 = 170e6;
    parameter real fb10 = 170e6;
    parameter real fb11 = 170e6;
    parameter real fb12 = 170e6;
    parameter real fb13 = 170e6;
    parameter real fb14 = 170e6;
    parameter real fb15 = 170e6;
    // fc0..fc15: Hz/V^2, its curvature: f = fa + fb x + fc x^2, x = vctrl - vmid
    parameter real fc0 = 0.0;
    parameter real fc1 = 0.0;
    parameter real fc2 = 0.0;
    parameter real fc3 = 0.0;
    parameter real fc4 = 0.0;
    parameter real fc5 = 0.0;
    parameter real fc6 = 0.0;
    parameter real fc7 = 0.0;
    parameter real fc8 = 0.0;
    parameter real fc9 = 0.0;
    parameter real fc10 = 0.0;
    parameter real fc11 = 0.0;
    parameter real fc12 = 0.0;
    parameter real fc13 = 0.0;
    parameter real fc14 = 0.0;
    parameter real fc15 = 0.0;
    parameter real vmid = 0.85;                     // V, the table's centre
    parameter real vmin = 0.40;                     // V, the quadratics hold from here
    parameter real vmax = 1.30;                     // V, up to here (clamped outside)
    parameter real vth = 0.9;                       // V, band bits' threshold
    parameter real vw = 0.05 from (0:inf);          // V, width of the bits' threshold
    parameter real amp = 0.66 from [0:inf);         // V, amplitude of each side at en = 1
    parameter real vcm = 1.0;                       // V, common mode of outp and outn
    parameter real off = 0.1 from (0:inf);          // V, outp - outn = -off while off
    parameter real fmin = 0.1e9 from (0:inf);       // Hz
    parameter real fnorm = 2.4e9 from (0:inf);      // Hz, the phase node holds phase - fnorm t
    parameter real phase0 = 0.0;                    // cycles, phase at t = 0
    parameter real rout = 1 from (0:inf);           // ohm
    parameter real tedge = 0.1e-12 from [0:inf);    // s
    parameter integer ndiv = 12 from [2:inf);       // the divider's ratio
    parameter integer nhigh = 6 from [1:ndiv-1];     // fbq high for this many cycles of ndiv
    parameter real pfb = 1.0;                       // cycles: fbq rises when phase reaches pfb (mod ndiv)
    parameter integer wave = 0 from [0:1];          // 1: a time point after each crossing of outp - outn
    parameter real kpush = 0.0;                     // Hz/V, the supply's pushing
    parameter real vsup0 = 1.8 from (0:inf);        // V, the supply at which the table holds

    real s0, s1, s2, s3, r0, r1, r2, r3, FA, FB, FC, x, xc, f, run, ph, since, e, a, q, w, h, d;

    analog begin
        s0 = 0.5 * (1.0 + tanh((V(b0, vss) - vth) / vw));
        s1 = 0.5 * (1.0 + tanh((V(b1, vss) - vth) / vw));
        s2 = 0.5 * (1.0 + tanh((V(b2, vss) - vth) / vw));
        s3 = 0.5 * (1.0 + tanh((V(b3, vss) - vth) / vw));
        r0 = 1.0 - s0;
        r1 = 1.0 - s1;
        r2 = 1.0 - s2;
        r3 = 1.0 - s3;
        FA = r0*r1*r2*r3*fa0 + s0*r1*r2*r3*fa1 + r0*s1*r2*r3*fa2 + s0*s1*r2*r3*fa3
            + r0*r1*s2*r3*fa4 + s0*r1*s2*r3*fa5 + r0*s1*s2*r3*fa6 + s0*s1*s2*r3*fa7
            + r0*r1*r2*s3*fa8 + s0*r1*r2*s3*fa9 + r0*s1*r2*s3*fa10 + s0*s1*r2*s3*fa11
            + r0*r1*s2*s3*fa12 + s0*r1*s2*s3*fa13 + r0*s1*s2*s3*fa14 + s0*s1*s2*s3*fa15;
        FB = r0*r1*r2*r3*fb0 + s0*r1*r2*r3*fb1 + r0*s1*r2*r3*fb2 + s0*s1*r2*r3*fb3
            + r0*r1*s2*r3*fb4 + s0*r1*s2*r3*fb5 + r0*s1*s2*r3*fb6 + s0*s1*s2*r3*fb7
            + r0*r1*r2*s3*fb8 + s0*r1*r2*s3*fb9 + r0*s1*r2*s3*fb10 + s0*s1*r2*s3*fb11
            + r0*r1*s2*s3*fb12 + s0*r1*s2*s3*fb13 + r0*s1*s2*s3*fb14 + s0*s1*s2*s3*fb15;
        FC = r0*r1*r2*r3*fc0 + s0*r1*r2*r3*fc1 + r0*s1*r2*r3*fc2 + s0*s1*r2*r3*fc3
            + r0*r1*s2*r3*fc4 + s0*r1*s2*r3*fc5 + r0*s1*s2*r3*fc6 + s0*s1*s2*r3*fc7
            + r0*r1*r2*s3*fc8 + s0*r1*r2*s3*fc9 + r0*s1*r2*s3*fc10 + s0*s1*r2*s3*fc11
            + r0*r1*s2*s3*fc12 + s0*r1*s2*s3*fc13 + r0*s1*s2*s3*fc14 + s0*s1*s2*s3*fc15;
        x = V(vctrl, vss) - vmid;
        xc = min(max(x, vmin - vmid), vmax - vmid);
        // the table's end value outside [vmin, vmax]: no tangent, no extrapolation; the
        // supply's pushing on top
        f = max(fmin, FA + FB * xc + FC * xc * xc + kpush * (V(vdd, vss) - vsup0));
        run = ($abstime > 0) ? 1.0 : 0.0;
        // the phase node holds the phase's excess over fnorm t (cycles), and its current is
        // in uA (1 uA at d phase/dt - fnorm = fnorm): a node that held the whole phase with
        // currents of order 1 A grew to tens of thousands of volts in a run, and the
        // rounding error of its companion terms (thousands of A) stood above the
        // simulator's current tolerance (1 pA): Newton then took about 10 iterations a time
        // point; with the excess in mA, a run still lost its step at a reference edge after
        // 9 to 10 us, where the excess had grown to thousands of cycles during the band
        // search (doc/failures/model_phase_node.md)
        I(phase, vss) <+ 1e-6 * ((ddt(V(phase, vss)) - run * (f - fnorm)) / fnorm + (1.0 - run) * V(phase, vss));
        ph = V(phase, vss) + fnorm * $abstime + phase0;
        e = min(max(V(en, vss), 0.0), 1.0);
        a = amp * e * sin(`M_TWO_PI * ph) - 0.5 * (1.0 - e) * off;
        I(outp, vss) <+ (V(outp, vss) - vcm - a) / rout;
        I(outn, vss) <+ (V(outn, vss) - vcm + a) / rout;
        // the divider: high from the crossing at phase = pfb (mod ndiv) for nhigh cycles; a
        // sine of the divided phase, shifted so that its zeros fall nhigh cycles apart
        q = (ph - pfb) / ndiv;
        w = q - floor(q);
        h = 1.0 * nhigh / ndiv;
        if (w < h)
            d = amp * e * sin(`M_PI * w / h) - 0.5 * (1.0 - e) * off;
        else
            d = -amp * e * sin(`M_PI * (w - h) / (1.0 - h)) - 0.5 * (1.0 - e) * off;
        I(fbq, vss) <+ (V(fbq, vss) - d) / rout;
        if (tedge > 0 && e > 0.5) begin
            // the next time point tedge after fbq's next crossing
            if (w < h)
                since = w * ndiv / f;
            else
                since = (w - h) * ndiv / f;
            $bound_step((w < h ? nhigh : ndiv - nhigh) / f - since + tedge);
            if (wave > 0) begin
                since = (2.0 * ph - floor(2.0 * ph)) / (2.0 * f);
                $bound_step(1.0 / (2.0 * f) - since + tedge);
            end
        end
    end
endmodule

// athalf_ports: the macro model's inputs read as fractions of the supply (the levels that
// models/athalf_model.spice's blocks take), compiled so that the simulator evaluates them
// at the cost of a device, not of five behavioural sources (their expression trees cost
// ngspice about 3 us a source an iteration, most of a model run's time).
// Ports: outputs nbe, nh, nden, ncode, nref (voltages against gnd); inputs bias_en, hold,
// dcc_en, t0, t1, t2, ref, vdd, vss (no current drawn); gnd the simulator's ground.
//   nbe, nh   (V(x) - V(vss)) / (V(vdd) - V(vss)) of bias_en and hold, clamped to 0..1
//   nden      dcc_en's fraction through a smooth step at 0.5 of width wden (0.05)
//   ncode     the trim code: t0 + 2 t1 + 4 t2, each bit 1 above half the supply
//   nref      ref's fraction, not clamped
module athalf_ports(nbe, nh, nden, ncode, nref, bias_en, hold, dcc_en, t0, t1, t2, ref, vdd, vss, gnd);
    inout nbe, nh, nden, ncode, nref, bias_en, hold, dcc_en, t0, t1, t2, ref, vdd, vss, gnd;
    electrical nbe, nh, nden, ncode, nref, bias_en, hold, dcc_en, t0, t1, t2, ref, vdd, vss, gnd;
    parameter real wden = 0.05 from (0:inf);
    real s, half;
    analog begin
        // the supply, kept off zero: the simulator's first Newton iterate has every node at
        // 0 V, where the fractions would be 0/0
        s = max(V(vdd, vss), 0.1);
        half = 0.5 * s;
        V(nbe, gnd) <+ min(max(V(bias_en, vss) / s, 0.0), 1.0);
        V(nh, gnd) <+ min(max(V(hold, vss) / s, 0.0), 1.0);
        V(nden, gnd) <+ 0.5 * (1.0 + tanh((V(dcc_en, vss) / s - 0.5) / wden));
        V(ncode, gnd) <+ (V(t0, vss) > half ? 1.0 : 0.0) + (V(t1, vss) > half ? 2.0 : 0.0)
            + (V(t2, vss) > half ? 4.0 : 0.0);
        V(nref, gnd) <+ V(ref, vss) / s;
    end
endmodule

// athalf_outs: the macro model's logic outputs and the bias's level, from the converters'
// 0..1 outputs (afb50, aclk50, afb200, aben, against gnd): fb50x, clk50x and fb200x are
// vss + a (V(vdd) - V(vss)) each, nben is vss + aben (voltages; inputs draw no current).
module athalf_outs(fb50x, clk50x, fb200x, nben, afb50, aclk50, afb200, aben, vdd, vss, gnd);
    inout fb50x, clk50x, fb200x, nben, afb50, aclk50, afb200, aben, vdd, vss, gnd;
    electrical fb50x, clk50x, fb200x, nben, afb50, aclk50, afb200, aben, vdd, vss, gnd;
    real s;
    analog begin
        s = V(vdd, vss);
        V(fb50x, vss) <+ V(afb50, gnd) * s;
        V(clk50x, vss) <+ V(aclk50, gnd) * s;
        V(fb200x, vss) <+ V(afb200, gnd) * s;
        V(nben, vss) <+ V(aben, gnd);
    end
endmodule

// athalf_pump: the model's charge pump and hold park, currents into vctrl (from vss).
// Inputs against gnd (no current drawn): up, dn (0..1), ben (the bias, 0..1, against gnd),
// code (the trim code 0..7), hold (0..1); vdd the supply (against vss, no current drawn).
// With v = V(vctrl, vss), s = V(vdd, vss) and a = atanh(0.8):
//   pump = icp ben (1 + lsb (code - 4)) (1 - hold) (up fu ru - dn fd rd)
//   ru   = tanh((s - v)/wrail), rd = tanh(v/wrail)             the rails: each current is
//          zero at its own rail and reversed past it (the transistor pump's source and
//          switch have no headroom left there), so that no pump current takes vctrl past
//          vdd or below vss; wrail (5 mV) leaves each current within 0.01 % of its
//          fade's value from 25 mV off the rail on (the measured edges lie farther in:
//          icp_dn_min_v about 55 mV at tt)
//   fu   = (1 + tanh((vupmax - v)/wupmax + a))/2              up, 0.9 at v = vupmax
//   fd   = fdl fdh                                            dn, both of its edges:
//   fdl  = (1 + tanh((v - vdnmin)/wdnmin + a))/2              0.9 at v = vdnmin (near vss)
//   fdh  = (1 + tanh((vdnmax - v)/wdnmax + a))/2              0.9 at v = vdnmax (towards vdd)
// Each factor is a tanh step whose 90 % point is its edge and whose width is that edge's
// own (wupmax, wdnmin, wdnmax): 0.5 at 1.0986 widths past the edge (a), 0.1 at 2.197. With
// vdnmax - vdnmin many widths apart, fd is 0.9 at either edge and 1 between them.
// The park, also into vctrl:
//   park = hold h ben ipark tanh(gpark (vpark - v) / ipark)
//   tpark dh/dt = hold - h                                     h = V(hlag): the park buffer's
//          drive builds up behind hold's rise with the time constant tpark; hold's fall
//          stops it at once (the transistor pump's switch tgv opens and its buffer a1
//          returns to following vctrl)
module athalf_pump(vctrl, vss, up, dn, ben, code, hold, vdd, gnd);
    inout vctrl, vss, up, dn, ben, code, hold, vdd, gnd;
    electrical vctrl, vss, up, dn, ben, code, hold, vdd, gnd;
    electrical hlag;
    parameter real icp = 100e-6;
    parameter real lsb = 0.125;
    parameter real vupmax = 1.55;                   // V: the up current's edge near vdd
    parameter real vdnmin = 0.05;                   // V: the dn current's edge near vss
    parameter real vdnmax = 1.35;                   // V: the dn current's edge towards vdd
    parameter real wupmax = 0.12 from (0:inf);      // V: the width of each edge's fade
    parameter real wdnmin = 0.02 from (0:inf);
    parameter real wdnmax = 0.02 from (0:inf);
    parameter real ipark = 35e-6 from (0:inf);
    parameter real gpark = 0.5e-3;
    parameter real vpark = 0.85;
    parameter real tpark = 10e-9 from (0:inf);      // s: the park's drive's lag behind hold
    parameter real wrail = 0.005 from (0:inf);      // V: the rails' factors' width
    real v, fu, fdl, fdh, fd, ru, rd, pump, park;
    analog begin
        v = V(vctrl, vss);
        ru = tanh((V(vdd, vss) - v) / wrail);
        rd = tanh(v / wrail);
        fu = 0.5 * (1.0 + tanh((vupmax - v) / wupmax + 1.0986123));
        fdl = 0.5 * (1.0 + tanh((v - vdnmin) / wdnmin + 1.0986123));
        fdh = 0.5 * (1.0 + tanh((vdnmax - v) / wdnmax + 1.0986123));
        fd = fdl * fdh;
        pump = icp * V(ben, gnd) * (1.0 + lsb * (V(code, gnd) - 4.0)) * (1.0 - V(hold, gnd))
            * (V(up, gnd) * fu * ru - V(dn, gnd) * fd * rd);
        park = V(hold, gnd) * V(hlag, gnd) * V(ben, gnd) * ipark * tanh(gpark * (vpark - v) / ipark);
        I(vctrl, vss) <+ -(pump + park);
        // the lag, in units of 1 S: (h - hold) + tpark dh/dt = 0
        I(hlag, gnd) <+ V(hlag, gnd) - V(hold, gnd) + tpark * ddt(V(hlag, gnd));
    end
endmodule

// athalf_dcc: the model's corrector as a first-order loop in duty (its capacitor cdcc is an
// element of the model beside it, on nerr). Into nerr: -gdet ben den (D - d0) (the detector,
// while dcc_en and the bias are up) and -(1 - den) cdcc/tbyp V(nerr) (the bypass: errp =
// errn in tbyp); D = V(nduty) = draw + kdcc V(nerr) clamped to 0.02..0.98; clkx = vss +
// ben D (V(vdd) - V(vss)). Inputs ben, den (0..1, against gnd) draw no current.
module athalf_dcc(nerr, nduty, clkx, ben, den, vdd, vss, gnd);
    inout nerr, nduty, clkx, ben, den, vdd, vss, gnd;
    electrical nerr, nduty, clkx, ben, den, vdd, vss, gnd;
    parameter real gdet = 40e-6;
    parameter real d0 = 0.5;
    parameter real cdcc = 1e-12 from (0:inf);
    parameter real tbyp = 1e-9 from (0:inf);
    parameter real draw = 0.5;
    parameter real kdcc = 4.0;
    real d;
    analog begin
        d = min(max(draw + kdcc * V(nerr, gnd), 0.02), 0.98);
        V(nduty, gnd) <+ d;
        I(nerr, gnd) <+ V(ben, gnd) * V(den, gnd) * gdet * (V(nduty, gnd) - d0)
            + (1.0 - V(den, gnd)) * cdcc / tbyp * V(nerr, gnd);
        V(clkx, vss) <+ V(ben, gnd) * V(nduty, gnd) * V(vdd, vss);
    end
endmodule
