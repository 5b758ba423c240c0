# Flow: pin access took most of the flow's time

**What did not work.** The logic's first full run through the stock flow (flow/run.sh on
1883d43's tree, sky130hd defaults, CORE_UTILIZATION 40, NUM_CORES 1) took 750 s of wall
time and 743 s of CPU (user and system, `time`) for 951 cells out of synthesis: the global
route step 222 s and the detailed route step 421 s, of which the router's pin access took
196 s and 220 s of CPU (once before global routing, once again in the detailed router), for
148 unique instance patterns. Synthesis, floorplan, placement and the clock tree took 45 s
together.

**Cause.** The router's pin access looks for at least three access points a pin by default,
checking each candidate via against the rules; on sky130hd's cells that is most of the work
on a block this small, and the flow does it twice.

**Fix.** One access point a pin at least: flow/pre_global_route.tcl (the flow's
PRE_GLOBAL_ROUTE_TCL hook) passes `-min_access_points 1` to the global router's pin access,
and DETAILED_ROUTE_ARGS passes it to the detailed router (with the flow's other default
arguments). On the same placed design (5_1_grt.odb of a run at CORE_UTILIZATION 40), pin
access took 143 CPU s by default and 49 s with one point. Whole runs with it
(make finish, the flow's own step times): 290 s at CORE_UTILIZATION 55 and 338 s at 70, each
routed with no violation (the router's report and metrics).
