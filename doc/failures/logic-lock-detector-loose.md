# Lock detector: lock declared with fb50 3.6 % fast

**What did not work.** The first lock detector raised lock after two consecutive windows of
32 clk cycles, each counting 32 +- 1 fb50 cycles. The reset test (rtl/tb, fb50 toggling at
51.8 MHz, 3.6 % above 50 MHz, asynchronous to clk) showed lock and dcc_en high 10 us after
reset: a 3.6 % error counts 33.15 a window, inside 32 +- 1 every time.

**Cause.** One count in 32 is 3.1 %: a per-window tolerance of one count accepts any error
below about 6 % on some windows and below 3.1 % on all of them.

**Fix.** Lock now also needs the two windows together to count 64 +- 1 (a loop 3.1 % or more
off always fails), and after lock a slip sum (count - 32 summed over every window since lock)
of 3 or more either way is a loss of lock: a locked loop's sum stays within one count
however long it runs, so any lasting frequency error, however small, drops lock once two
fb50 cycles have slipped. With fb50 at 51.8 MHz the reset test no longer locks
(rtl/athalf_ctrl.sv header, TRACK and LOCKED).
