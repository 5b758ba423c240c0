# Reset test: unknowns at six instants only

**What did not work.** The logic's reset test (athalf/resetbench.py) printed every output at
six instants (twice during reset, 0.1, 1, 3 and 10 us after the release) and counted only x
and z: a `state` register with no reset passed it, since its x falls into the case's default
(FAIL) at the first clock edges and the outputs read known values there, just not the right
ones. Reset was asserted once, from unknown, so a register that keeps its value through reset
(it holds LOCKED or FAIL when reset comes) could not show either. The logic bench's
`outputs_known` check could not fail at all: Verilator is two-state.

**Cause.** The test checked "known", not "right", and only at instants; no flop was looked at.

**Fix.** The reset test compares every output and every register's read value at each of its
39 check times with the value the logic's header gives (idle fb: the search's trials and FAIL
on band 0; fb at 200 MHz with pok high: LOCKED on band 15; pok low: three TRACK time-outs and
FAIL), prints each wrong value with its time on an `Error` line (the run gives no figure), and
asserts reset again from LOCKED and from FAIL. A flop watch (rtl/tb/athalf_ctrl_flops.sv)
reports any flop of the logic holding x or z from the release to the end; a test holds its
list to the flops that rtl/athalf_ctrl.sv assigns. The logic bench runs the same bench in
Verilator from random initial values over three seeds (athalf/xinit.py) in place of
`outputs_known`. The planted slip tests/faults/logic_state_no_reset.patch is caught by the
values and by the random-initial runs.

**What stays.** The flop watch alone does not see that slip: in Icarus the state's x has
fallen into the case default (FAIL) before reset comes, so the flop is known at the release;
only the values (the state FAIL where BIAS is due, cal_fail low in FAIL) and the runs from
random values show it. In Icarus a `case` on a string compiles and fails at run time (vvp
"operand width mismatch"): the lock test's bench decodes its scenario name to a number.
A comment line of the logic that starts with the word Verilator (a wrapped sentence) is read
by Verilator as a pragma and stops `make rtl` (BADVLTPRAGMA): the header was rewrapped, and a
test lints the logic with -Wall (tests/test_lock.py).
