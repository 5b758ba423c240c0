# dcc_pair: drain-to-source coupling of full-height m1 strips

What was found: the first extraction gave 100.7 fF of wiring, 6.75 fF of it s1-outn and
6.71 fF s2-outp, and 7 fF each outp-st and outn-st: in units of 10 um fingers each source
strip's m1 runs beside two drain strips' m1 over the whole finger, 0.18 um apart.
Fix: each strip keeps its m1 (and mcons) over 55 % of the finger only, on the side where it
leaves the unit (li over the whole finger); drain and source m1 then face each other over
10 % of the finger. s1-outn and s2-outp fell to 3.5 fF, outp-st and outn-st to 3.9 fF, and
the cell's wiring from 100.7 to 84.4 fF (with the dummies' diffusions removed at the same
time; 82.1 fF as finally drawn). The series resistance that li adds (an estimated 20 Ohm)
is not in the extraction (parasitics "c").
