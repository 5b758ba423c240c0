# Athalf logic: register map

The register block of `athalf_ctrl` (rtl/athalf_ctrl.sv). Four 8-bit registers on a 2-bit
address, written on a rising edge of clk (clk50) while `reg_we` is high, synchronous to clk.
`reg_rdata` is the register that `reg_addr` selects, at any time (a multiplexer of flops; no
read strobe). Every register bit is reset by `rst_n` (asynchronous assertion, release
synchronised to clk by two flops). Bits marked "0" read as zero and ignore writes.

| Addr | Name | Access | Reset | Bits |
|---|---|---|---|---|
| 0 | CTRL | read/write, bit 2 read only | 0x00 | [0] ovr_en: band override; [1] bypass: corrector bypass; [2] ref_lost (read only, writes ignored): the reference is lost, see below; [3] 0; [7:4] ovr_band: the override's band code |
| 1 | TRIM | read/write | 0x04 | [2:0] trim: the pump trim t2..t0 (default 3'b100, the pump's nominal current); [7:3] 0 |
| 2 | STATUS | read only | 0x88 during BIAS | [0] lock (phase lock: the frequency check passed and the phase flag from pok is up, and has been for T_CONF = 32 cycles); [1] cal_fail (hold high: the sequencer stopped in FAIL; hold low: K_LOSSES losses of lock reported, the loop left closed); [2] dcc_en; [3] hold; [7:4] band: the code on `band[3:0]` now (the band taken once the search has ended). Each bit as on the outputs, with the lost reference's gating |
| 3 | COUNT | read only | 0x00 | [7:0] the last window's count less its nominal, a signed (two's complement) number: a search window's count of fb200 less 256 (its count at 2.40 GHz; 0.39 % of frequency a count), saturated to -128..127; a lock window's count of fb50 less 32 |

## What each control does

- **Band override** (CTRL.ovr_en = 1): `band` follows CTRL.ovr_band at once. The search is
  skipped (or ended, when it is running): after the park wait the loop closes on that band and
  the lock detector runs as usual, with no time-out and no cal_fail. Writing the override also
  leaves the stopped state of a calibration that could not succeed (cal_fail falls, the
  sequence restarts at the park wait). Clearing it while locked puts the searched code back
  on `band`: the loop then loses lock and the search runs again.
- **Pump trim** (TRIM): drives `trim[2:0]` directly, at any time. It does not restart anything.
- **Corrector bypass** (CTRL.bypass = 1): `dcc_en` stays low (it falls within one clk cycle
  of the write if it was high). Clearing it while locked raises `dcc_en` one cycle later.
- **Status**: lock, cal_fail, dcc_en, hold and the band, as on the outputs (the same
  signals). cal_fail has three causes: no band within K_CAL counts (the search) and
  MAX_TRIES searches without a lock that held M_HELD = 16 windows (10.24 us), both with hold
  high (FAIL, the loop open); and K_LOSSES = 3 losses of lock without such a lock in between,
  with hold low (a report: the loop stays closed, lock comes back as the phase holds, and
  cal_fail stays high until reset) (rtl/athalf_ctrl.sv, TRACK, LOCKED and FAIL). With hold
  low and cal_fail low, lock low means TRACK: the loop is closed and lock comes back on its
  own once the phase holds.
- **Lost reference** (CTRL.ref_lost, read only): high from at most 0.3 us after the
  reference's last edge (8 fb50 cycles without a clk50 edge, counted in fb50's domain, since
  clk50 stops with the reference) until 8 clk50 edges after it returns. While it is high,
  lock and dcc_en read and drive low and hold high (vctrl parked mid-range, the loop open,
  clk_out running on the band taken), with clk50 stopped or not; it is read without clk50,
  as a level. When the reference returns, a loop that was closed resumes on its band after
  the park wait (no search; lock 2.6 us after the return at least, 2.835 us in the logic bench at tt), a search under way starts
  again. The bit is the one free bit of CTRL: STATUS has none.
- **Count** (COUNT): after a search, the last trial's count less 256 (not necessarily the
  code taken: the code taken is the nearer of the code found and the code above it, and
  either may have been counted last); while the lock detector runs, each window's slip in
  fb50 cycles.

## Sequencer outputs (for reference)

| State | bias_en | hold | band | dcc_en | lock | cal_fail |
|---|---|---|---|---|---|---|
| reset (rst_n low) | 0 | 1 | 8 | 0 | 0 | 0 |
| BIAS, PARK | 1 | 1 | 8, or the last code | 0 | 0 | 0 |
| SEARCH | 1 | 1 | the trial code | 0 | 0 | 0 |
| TRACK (the loop closed, no lock yet, or lock lost on phase) | 1 | 0 | the code taken | 0 | 0 | 0, or 1 after K_LOSSES losses |
| LOCKED | 1 | 0 | the code taken | 1 unless bypassed | 1 | 0, or 1 after K_LOSSES losses |
| any state while the reference is lost (CTRL.ref_lost) | 1 | 1 | as it was | 0 | 0 | as it was |
| FAIL (safe state) | 1 | 1 | the code taken (15 or 0 when the bank misses 2.40 GHz) | 0 | 0 | 1 |

The timing of each state, the search and the lock detector's thresholds are in the header of
rtl/athalf_ctrl.sv; the logic bench (athalf/logicbench.py) checks them around the model, and
the reset test (athalf/resetbench.py) compares every output and register with this table's
values at each of its check times.
