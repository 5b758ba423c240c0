# Logic: FAIL opened a loop that was tracking

**What did not work.** The K_LOSSES-th loss of lock without a lasting lock in between entered
FAIL, which sets hold high: three short losses within 10.24 us (phase hits on a loop that
relocked after each) parked vctrl and switched off a PLL that was tracking.

**Cause.** One safe state served both a calibration that cannot succeed and a lock that comes
and goes; only the first needs the loop open.

**Fix.** The losses now raise cal_fail as a report and leave the loop closed (hold low): the
state stays TRACK and lock returns as the phase holds (rtl/athalf_ctrl.sv header, LOCKED and
FAIL). FAIL, with hold high, is reached only from the search (no band within K_CAL) and from
TRACK's time-outs. The logic bench's phase_hits case and tests/test_lock.py check it.
