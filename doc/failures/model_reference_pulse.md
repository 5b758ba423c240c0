# model: a pulse reference stepped over some of its 5 ps edges

**What failed.** With the model's reference as an ngspice pulse source (0 to 1.8 V, 5 ps
rise and fall, 5 ns period), a 20-cycle run of athalf_model from a 200 ps feedback lag
(athalf.behaviour.run_model at tt, hold low) gave feedback-to-reference offsets of 198.6,
168.8, 186.1, 150.4, 163.9 and 150.3 ps over its first six edges, where the same run with a
pwl reference gave 198.6, 194.3, 185.6, 174.6, 162.0 and 147.7 ps (and 194.4, 185.6, 174.8,
162.0, 147.7 ps at a 20 ps step bound): some edges were read 25 ps late.

**Cause.** ngspice's pulse source did not put a breakpoint at the end of some rises (the
edges at 5.5, 15.5 and 55.5 ns of 21; a pwl with r= repeat missed the ones at 5.5 and 15.5
ns): the simulator stood at the start of the edge, where the reference is still at 0 V and
the model's pacer (athalf_pacer, which bounds the step only while the input is inside its
window) bounds nothing, and took its next step over the whole edge. The model's PFD then
read the edge at that next time point. The logic bench's reference had been pulse sources
(one a frequency, switched by a B-source) from the start.

**Fix.** Every reference the model's benches build is a pwl with each edge's vertices
(athalf.behaviour.pwl_pulses: run_model, the model bench's cold start, the logic bench's
cases), whose vertices ngspice always takes as breakpoints: no rising edge of the 20-cycle
run lacks a time point inside it. A pwl costs more than a pulse (ngspice looks up its segment
from the first vertex: the model bench's cold start at tt 27.2 against 22.5 CPU s; the logic
bench's override case, 3 us, 5.5 against 4.8 s), which the pulse's wrong edges do not buy.
