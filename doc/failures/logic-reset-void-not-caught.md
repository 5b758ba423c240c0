# The reset-count fault not caught once a wrong value voided the reset test

What failed: with the reset test comparing every output with the value that the logic's
header gives, every wrong 0 or 1 was printed on a line starting `Error`, which voids the run.
The planted fault tests/faults/logic_reset_count.patch (COUNT's reset value left out) reads x
after the first reset (24 unknown outputs over the three phases) and keeps -128 through the
second reset in the idle phase: two wrong values, so the run was void and the row "reset" had
no figure. `signoff run signoff/athalf.toml --only faults` on a scratch copy holding that one
fault answered "no item of spec:reset went from pass to fail (error reset: 1 of 1 runs gave no
value)": signoff's faults check counts a row that a fault takes from pass to fail, not one
that it leaves unmeasured.

Cause: the two wrong values follow from the same unknown register; voiding the run threw
away the figure (unknown_outputs 24) that fails the row.

Fix (athalf/resetbench.py): a wrong value voids the run only in a phase where no output was
unknown; in a phase where one was, it is printed with its time on a comment line beside the
unknown values, and the row fails by its figure. Either way the row fails. In the clean-clone
CI run at 4d721bd the fault was caught (faults 3 of 4, the filter-resistor fault the listed
miss) and the product's reset test read 0 unknown, 0 wrong values, 0 unknown flops.
