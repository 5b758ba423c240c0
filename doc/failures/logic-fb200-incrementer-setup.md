# Logic: fb200's counter missed setup once the lost-reference logic was added

**What did not work.** With the lost-reference detector, the confirmation and the losses'
report added, the flow bench (`signoff sim signoff/athalf.toml flow --corner tt`) gave setup
slack -0.0685 ns at the slow corner on the kit's maximum RC (+0.0168 ns on the flow's own
parasitics), 0 route violations, hold +0.080 ns.

**Cause.** The path was not in the new logic: fb200's 10-bit binary incrementer (bin[0] to
bin[9] of athalf_fbcount, a carry through every bit in one 4.315 ns period of fb200) had the
least slack before, and the larger design placed it a little worse.

**Fix.** athalf_fbcount counts in two parts: the low W - 3 bits every edge, the high 3 when
a flag registered one count ahead says the low part wraps, so no carry runs through all the
bits in one period; the count and its Gray code are those of one incrementer (the search and
lock tests in Icarus unchanged, and the logic bench's 18 cases). With the parts W / 2 wide
the detailed router kept 5 met3 spacing violations through 29 iterations (the run was
stopped); with the low part W - 3 bits wide the flow bench gave setup slack +0.261 ns (slow
corner, maximum RC, fb200's counter), hold +0.1005 ns and 0 route violations.
