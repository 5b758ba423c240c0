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
