# Corrector bench: holding the integrator shifts the duty, and its release rings at ss_hot

**What did not work.** The chained corrector bench (athalf/dccbench.py) held the
detector's integrating nodes for 6 periods at the start of each point and measured from 4
periods after the release. At tt its figures matched long runs (mismatch sample 2, 42.5 %
in: 49.920 % against 49.917 % from one 100 ns run), but at ss_hot (mismatch sample 1, the
extracted chain, python3 -m athalf.bench dcc with SIGNOFF_CORNER=ss_hot SIGNOFF_SEED=1)
settle_pct was 0.216 % and duty_ripple_pct 0.122 %, against 0.0013 % and 0.008 % from the
bench before the chaining (the same sample, one run from the bypass a point), although
every out_pct lay within 0.03 % of that bench's.

**Cause.** A held node carries none of its ripple at the clock rate; that ripple reaches
errp/errn through the ripple filter and sets the loop's operating point (blocks/
dcc_detector.spice, "Ripple filter pole"). In the same run, with the state already right
(the first point's hold at Aitken's limit, input unchanged), the duty fell from 50.81 to
49.87 % while held and rose to 51.12 % after the release, settling back over about 8 ns
(ss_hot's ripple filter is slower: res and cap high). Holding only the difference of
the two nodes, their common mode free, changed nothing (settle_pct 0.212 %).

**Fix.** Each point runs SETTLE = 16 periods (6.7 ns) from the release to its first
window, against 4: at ss_hot, sample 1, every out_pct then lay within 0.006 % of the
earlier bench's and settle_pct was 0.014 %, for 44,952 time points against 69,105. A
hold that keeps the ripple (the point before's last period replayed) was not tried.
