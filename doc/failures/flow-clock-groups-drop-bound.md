# Flow constraints: asynchronous clock groups dropped the Gray buses' bound

**What did not work.** The first constraints for the logic's flow declared clk50, fb200 and
fb50 as `set_clock_groups -asynchronous` groups and bounded the Gray buses from the feedback
counters to clk50's first synchroniser flops with `set_max_delay`. On a two-flop test (a fb200
flop through a buffer into a clk50 flop, sky130_fd_sc_hd ss_n40C_1v60, OpenSTA 3.1.0), every
report on the crossing printed "No paths found": the groups cut the paths, and the bound with
them, so the crossing was not timed at all. OpenSTA also has no `set_max_delay -datapath_only`
("not a known keyword or flag"): its spelling is `-ignore_clock_latency`.

**Cause.** In OpenSTA, clock groups act as false paths between the groups, and a false path
takes precedence over a max delay.

**Fix.** The groups carry `-allow_paths` (flow/athalf_ctrl.sdc), so that the timer keeps the
crossings; each crossing then has `set_max_delay -ignore_clock_latency` of one source period
(4.315 ns from fb200, 17.26 ns from fb50) and `set_false_path -hold`, since a hold check on an
asynchronous crossing means nothing. On the same test the path was then reported in the group
"path delay" against the 4.315 ns bound (3.25 ns of slack). Any other path between the groups
would be timed as synchronous and show; in a routed run the only others were rst_n's four
paths to the counters' fsync flops, under rst_n's own bound (4.315 ns, 3.99 ns of slack at the
slow corner).
