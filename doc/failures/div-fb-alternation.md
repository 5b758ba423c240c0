# fbdiv: fb's edge delay alternated from cycle to cycle

What failed: in the closed loop on transistors at lock, the feedback edge's
offset from the reference edge alternated from one reference cycle to the
next (for example -19.4, -16.1, -19.4, -16.1 ps): 3.3 ps at tt and 4.4 ps at
ss_hot, a third to nearly half of the 10 ps peak-to-peak of rows lock_tt
and lock (signoff/athalf.limits.toml).

Cause: fb, div3_cmos's output, also clocked the first div2_tspc of the
divide-by-4 of fb50. A TSPC stage's clock input presents a load that depends
on its state, and that stage changes state on every fb edge, so fb's rising
edge came early and late in turn. The divider bench, against the ideal tank,
showed it on its own (fb_alternation_ps, the mean of |delay(k) - delay(k-1)|
over 20 fb cycles):

| corner | fb50's divider on fb | without fb50's divider |
|---|---|---|
| tt | 3.45 ps | 0.003 ps |
| ss_hot | 4.55 ps | 0.017 ps |
| ff_cold | 2.90 ps | 0.005 ps |

The reference has the same kind of load (the clk50 divider), but through the
source's 50 ohm it moves ref's edge by only 0.08 to 0.10 ps
(ref_alternation_ps: 0.089 tt, 0.081 ss_hot, 0.102 ff_cold).

Fix: div3_cmos gained a second output, aux (`div3_cmos vdd vss clk out
aux`), its own inverter (W 0.75 / 2.25) on the same internal node qb2;
netlists/fbdiv.spice clocks fb50's divider from aux (net fbaux), and fb
drives the PFD alone. out's inverter went from W 1 / 3 to W 0.5 / 1.5 so that
fb's edge, now without the divider's load, stays as it was: 10-90% rise
108.8 ps at tt (109.2 before), 145.1 ps at ss_hot (143.6), 88.7 ps at
ff_cold (88.9). An input inverter pair inside div2_tspc was the other way;
it would have added two stages to every div2_tspc, the 1.2 GHz one included.
After (python3 -m athalf.divbench, full runs): fb_alternation_ps 0.063 (tt),
0.113 (ss_hot), 0.031 (ff_cold), and 0.097 to 0.117 in three mismatch
samples at ss_hot; the chain still divides by 12 over 1.0 to 4.5 GHz, fb50
by 4, and every start state of div3_cmos divides by 3 on both outputs. The
bench now prints fb_alternation_ps and ref_alternation_ps on every run.

In the closed loop at tt (python3 -m athalf.bench loop, one run with this
divider): lock_wander_ps 0.22 ps (3.40 ps in the run before the fix); over
the last 20 reference cycles the offset still alternates, by 0.19 ps
(-19.6, -19.8, -19.6, ... ps). ss_hot and ff_cold were not rerun in the loop.
