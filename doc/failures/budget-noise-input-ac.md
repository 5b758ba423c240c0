# Jitter budget: a .noise run whose input source has no AC value is aborted

What did not work: the first version of the kicked-oscillator deck
(benches/budget_isf.sp) ended with one `noise` point to list the names of every noise
source (for the held-node runs of benches/budget_tank.sp). Its input source, the vctrl
source `Vctl`, had only a DC value; ngspice printed "Noise input source vctl has no AC
value", "noise simulation(s) aborted", and the bench failed after the 32-kick transient
had already run (about seven minutes lost).

Cause: ngspice's `noise` needs an AC magnitude on the source it refers the noise to, even
when only the output noise is used.

Fix: the names are listed by a short run of the held-node deck itself (one `noise` point
and `display`, from the held vctrl source `Vhc`, which has `ac 1`), before its main run;
the kicked deck runs the transient only. Every noise input source in the budget's decks
(`Vc`, `Vhc`, `Vpa`, `Vdb`, `Vic`) carries `ac 1`.
