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

**Then: a frequency lock is not a phase lock.** The windows above still raise lock on any
loop within about 1.5 % of 2.40 GHz for two windows: run on the model with the pump's current
at zero (the loop cannot lock; the oscillator sat at 2.3773 GHz, -0.95 %), lock and dcc_en
rose 8.96 us after bias enable and held for the rest of the run, and `tries` was cleared at
every lock, so a loop that gains and loses such a lock never reaches FAIL.

**Cause.** Counting fb50 against clk50 over 0.64 us windows cannot see a phase error, and the
slip sum needs two fb50 cycles slipped (40 ns / frequency error: 4.2 us at 0.95 %) before it
acts, while the run ended sooner.

**Fix.** Lock now needs the phase too: the lock sampler's pok (the PFD's last pair of edges
within its thresholds) high at N_PHASE = 32 falling edges of fb200 in a row, beside the
frequency windows; lock falls when pok falls (state TRACK, the loop stays closed); K_LOSSES =
3 losses without a lock held M_HELD = 16 windows end in FAIL with cal_fail, and `tries` is
cleared only by such a lock (rtl/athalf_ctrl.sv header, TRACK, LOCKED and FAIL). The old
detector is kept as a planted slip in the new logic's terms (tests/faults/logic_lock_loose.patch:
lock on the windows alone): the reset test's phase with pok low catches it (lock and dcc_en
high at 10 and 12 us), and so do the random-initial runs.
