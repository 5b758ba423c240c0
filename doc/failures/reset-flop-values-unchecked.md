# Reset test: flops' reset values never compared, the netlist's run never judged

**What did not work.** The reset test (athalf/resetbench.py) passed copies of the logic with
the reset value of `tries` set to 1, or of `losses` set to 1 or 2: 0 wrong values. With
`losses` at 2 (K_LOSSES - 1) the first loss of lock after reset goes straight to FAIL. The
synthesised netlist's reset run (in the flow bench) counted its unknown outputs and its
differences from the RTL and judged neither.

**Cause.** The test compared outputs and the sequencer's state only; no output of its three
phases depends on `tries` or `losses` (idle and nopok never lock, toggle never loses lock), and
the flop watch looked for x and z, not for values. The netlist ran only inside the flow bench,
whose figures told its counts without a limit.

**Fix.** The flop watch prints every flop's value 50 ns after each fall of rst_n and 0.5 ns
after each rise; the bench compares each with its table RESET_VALUES (width and value), fails
the run when the RTL assigns a flop that the table or the watch lacks, and a test holds the
table to the RTL's reset branches. The reset bench synthesises the logic itself (the flow's
synthesis alone: 10.9 s of CPU in `signoff sim signoff/athalf.toml reset --corner tt`, the
logic as at commit cec2f9a) and runs the same test on that netlist: its unknown
outputs add to the row's figure, and a wrong value on it is an Error line. The planted
tests/faults/logic_reset_losses.patch (losses reset to 2) is caught at every snapshot of every
phase: 12 Error lines (`python3 -m pytest tests/test_resetbench.py`).

**What stays.** A wrong reset value with every output right voids the run (no figure), so that
patch is no [[fault]] of signoff/athalf.toml: signoff's faults check counts only a row taken
from pass to fail. The netlist's flops are not compared (its names are Yosys's, not the
RTL's): only its outputs are.
