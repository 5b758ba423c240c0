# dcc: the comparator and driver add a large duty distortion

**What failed.** The uncorrected duty of the chain at 50 % input was 26.7 % at tt (first
cut), so the corrector spent most of its range on its own chain.

**Cause.** Measured node by node (en low, tt): the pair's output crosses at 49.5 %; the
comparator's single-ended node o1 is at 56 % at vdd/2, its inverters take it to 65.5 %,
and the driver (three inverters with Wp/Wn = 2, so slower rises) to 73.5 % of the
inverted phase. The five-transistor comparator delays its rise through the PMOS mirror.

**Fix (partial).** Wp/Wn raised to about 2.6 to 2.7 in the comparator's inverters and the
driver, and the driver's last stage enlarged (Wn 32, Wp 84): the uncorrected duty at
50 % input is now about 37 % at tt. The comparator's own asymmetry remains; the loop removes
it, but it uses about 13 % of the correction range at 50 % input. A symmetric comparator
(two mirrored amplifiers, or a self-biased differential stage) is the next step.
