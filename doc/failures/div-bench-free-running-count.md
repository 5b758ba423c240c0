# Divider bench: a free-running output counted as a divide-by-12

**What failed.** The divider bench's edge count (athalf/divbench.py, `counts`)
rounded every output period to a whole number of input periods, so an output
running free at 1/12.4 of the input read 12 in every period and the point
scored as dividing correctly. A CML divider running free on a weak input does
exactly that.

**Cause.** Rounding hid the fractional part that tells a locked divider from a
free-running one.

**Fix.** A period more than 0.1 input period from a whole count keeps its
fractional count, so such an output prints as 12.4 and fails. The test
tests/test_divbench.py holds signals at 1/12.4, 1/11.6 and 1/12.5 of the input.
