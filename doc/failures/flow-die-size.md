# Flow: the smallest die that routes, and what denser dies cost

**What was tried.** The logic's flow (flow/config.mk with no adder map and one pin access point
a pin, NUM_CORES 1; `make finish` in a build folder each, CORE_UTILIZATION given on the
command line) at several core utilisations, each timed by flow/sta.tcl (5 % derate):

| CORE_UTILIZATION | die (um) | flow steps (s) | route violations | setup, slow (ns) | hold, fast (ns) |
|---|---|---|---|---|---|
| 55 | 143.9 square | 290 | 0 | +0.274 | +0.102 |
| 70 | 127.8 square | 338 | 0 | +0.153 | +0.099 |
| 80 (PLACE_DENSITY 0.85) | 119.7 square | stopped | 3175, 2929, 2668 after the first three passes (about 1.6 to 2 CPU-minutes each) | | |
| 85 (PLACE_DENSITY 0.90) | | failed | the clock tree's legalisation (DPL-0036) | | |
| 90 (PLACE_DENSITY 0.93) | | failed | 102 % of the core after padding (GPL-0301) | | |

**What failed.** At 80 % the detailed router started from 3175 violations (against 593 at
55 % and 1008 at 70 %) and took them down by about a tenth a pass: it would have
needed many more passes, each longer than the whole of placement. The run was stopped after
its third pass. At 85 % the clock tree's buffers could not be legalised, and at 90 % the
placer refused the core.

**What stays.** The flow runs at CORE_UTILIZATION 70: the smallest die tried that routed
cleanly in a few passes (1008, 434, 392, 125, then 0), at about 6.5 minutes of wall time on one
core through signoff (the flow bench's own figure, `signoff sim signoff/athalf.toml flow
--corner tt`). Setup at the slow corner has less slack at 70 % than at 55 % (+0.153 against
+0.274 ns, both on fb200's incrementer; not analysed further).
