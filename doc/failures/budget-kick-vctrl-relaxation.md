# Jitter budget: a kick's phase shift kept moving long after the tank had settled

What did not work: the first impulse-sensitivity extraction (benches/budget_isf.sp, 32
kicks of 30 fC, 16 cycles apart, typical corner) fitted a line to the kicked copy's
crossing offsets over cycles 7 to 16 after each kick and took the line's step at the
kick as the phase shift and its slope as a lasting frequency step. A check run with two
kicks 300 cycles apart (same deck, 264 ns) showed that this misreads the kick:

- after a kick at phase 0 (on outp) the offset settled at -700 fs within about 10
  cycles, then came back by about 20 fs over the next 20 ns, then drifted by about
  -0.4 fs/ns for the rest of the run;
- after a kick at phase pi it went to -800 fs and came back by about 90 fs over some
  30 ns: most of the direct step.

So the 16-cycle window caught the middle of a slow response, and its slope (about
+2 fs/ns) had the wrong sign and five times the size of the lasting drift.

Cause: the kick moves the tank's common mode, and the varactors push charge into vctrl.
vctrl first moves on C2 (1.3 pF with the varactors and the pump), then relaxes through
the filter's R into C1 (R C2 of about 13 ns), and a small part stays (C2 / (C1 + C2)).
That is the loop filter's own response to a charge on vctrl, not the oscillator's.

Fix: the kicked deck saves each copy's vctrl and the filter's middle node. The phase that
the vctrl difference adds, 2 pi Kvco times its integral, is taken out of the offsets
before the direct step is fitted, and the charge that the oscillator's vctrl pin put in,
C_vctrl dv + C1 dmid, is kept per kick as a third path (kappa, coulombs per coulomb
kicked). The budget gives that path the loop's transfer for a current into vctrl, 2 pi N
L / (Icp (1 + L)), coherently with the device's direct path through 1 / (1 + L)
(athalf/budget.py, `analyse_isf`, `path_transfers`). The bench prints the shares and
kappa so that the split can be checked.
