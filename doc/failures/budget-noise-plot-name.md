# Jitter budget: `setplot noise1` found no plot after operating points

What did not work: the pump's noise deck (benches/budget_cpnoise.sp) runs two `op`
analyses (the second after setting the noiseless sinks to the bias block's current) and
then one `noise` run per pump state, each followed by `setplot noise1` and `wrdata`. The
first `setplot noise1` failed ("no such plot named noise1", then "no such vector
onoise_spectrum"), so the up-on spectrum was never written; the later ones, each after
a `destroy all`, worked.

Cause: the plot that a `noise` run makes is not always called noise1 when other plots
(the operating points') are there first; after `destroy all` the next one is.

Fix: every `noise` run in the budget's decks (pump, corrector, oscillator) is preceded by
`destroy all`, so its spectra are always in noise1, and each run's file is checked for
(athalf/budget.py reads every table it asked for and fails when one is missing).
