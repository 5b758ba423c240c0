# d_cosim: every logic output 1 ns late, and two instances of one library in a deck

**What did not work.** d_cosim's own output `delay` was not set in the logic bench's or the
model bench's decks. Its default is 1 ns, so every output of the logic reached the analog
side 1 ns after the clk edge that made it: in the logic bench's wrapper deck (tt, ngspice 45)
bias_en rose at 151.071 ns against 150.072 ns with `delay=1e-12`. The wrapper check let it
pass: it wanted bias_en anywhere from 145 to 155 ns. Measuring both delays in one deck, with
two d_cosim instances of the same library (and again with the library copied under a second
name), made ngspice stop with a segmentation fault after the warning "Duplicate value 1 in
cm_irreversible() for instance actrl"; one instance a deck runs.

**Fix.** Every d_cosim instance sets `delay=1e-12` (athalf/logicbench.py COSIM_DELAY and
cosim_model, athalf/modelbench.py COSIM_DELAY), and the wrapper check wants bias_en at 150.0
to 150.5 ns; a test runs the wrapper deck without the delay and sees the check fail
(151.07 ns). The two delays were measured in two runs of the same deck. The logic bench's lock
times moved by 1 ns (9.001 to 9.000 us at tt); the model bench's cold_start_us (bias_en's rise
to lock's, both outputs of the logic) did not move (8.96 us).
