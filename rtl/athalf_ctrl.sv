// athalf_ctrl: the logic of Athalf, clocked by clk50 (50 MHz, the reference divided by 4).
//
// Start-up sequencer, band search, phase lock and loss-of-lock detection, and the register block
// (doc/registers.md). Synthesisable SystemVerilog read by Verilator, Icarus (-g2012) and
// Yosys (read_slang).
//
// Ports (the table "Logic" of doc/blocks.md)
//   clk        50 MHz logic clock (clk50)
//   rst_n      asynchronous reset, active low; released synchronously (two flops on clk)
//   fb50       the feedback clock divided by 4: 50 MHz at lock, asynchronous to clk before;
//              counted by the lock detector
//   fb200      the feedback clock's 200 MHz copy (fbdiv's fb200, div3_cmos's second
//              output): 2.40 GHz / 12 at lock; counted by the band search
//              Each is counted in its own domain by a Gray-code counter that crosses to clk
//              through two flops (athalf_fbcount, at the end of this file: only one bit
//              changes per count, so a sample taken mid-change is the old or the new count,
//              never another value).
//   pok        the lock sampler's output (blocks/lock_sampler.spice, through the macro's pin
//              pok): high when, at the last pair of rising edges of the PFD's inputs,
//              -tau_lead < t_fb - t_ref < tau_lag; asynchronous to clk. Sampled on fb200's
//              falling edges (the phase flag below)
//   reg_we, reg_addr[1:0], reg_wdata[7:0]: register write, sampled on clk (synchronous to clk)
//   reg_rdata[7:0]: the register that reg_addr selects (a mux of flops)
//   bias_en    high: the bias runs (from reset release on)
//   hold       high: the pump parks vctrl mid-range and the loop is open (also at once while
//              the reference is lost, clk stopped or not)
//   band[3:0]  the bank code: a higher code adds capacitance, a lower frequency
//   trim[2:0]  the pump trim, the register TRIM (default 3'b100)
//   dcc_en     high: the duty-cycle corrector runs (only while lock is high)
//   lock       phase lock: the frequency check passed and the phase flag is up and has been
//              for T_CONF cycles (LOCKED); low at once while the reference is lost
//   cal_fail   the sequencer stopped in FAIL (hold high: no band within tolerance, or no
//              lasting lock), or, with hold low, K_LOSSES losses of lock reported with the
//              loop left closed
//
// Sequence (one clk cycle = 20 ns; the counts are the localparams below)
//   BIAS    bias_en and hold high, band 8, for T_BIAS = 50 cycles (1.00 us). The bias bench
//           (python3 -m athalf.biasbench, blocks/bias.spice header) measured enable to the
//           last current within 10 % at 0.44 to 0.54 us (ss_hot the slowest), and the
//           model's block parameters 0.537 us to within 5 % at tt: about 1.9 times.
//   PARK    hold high for T_PARK = 55 cycles (1.10 us) more. The pump parks vctrl from
//           0.40 or 1.30 V in 0.74 us at tt and 1.04 us at ss_hot (blocks/cp.spice header,
//           to within 10 mV; blockparams' park_10mv_s 0.66 us at tt from 0.40 V);
//           hold is high from BIAS on, so with the bias's 0.54 us the park has 2.10 - 0.54 =
//           1.56 us at ss_hot, about 1.5 times its time from the rail side of its range.
//   SEARCH  successive approximation over the 4 bits of band, most significant first: the
//           trial code is the kept code with the next bit set; after T_SETTLE = 6 cycles
//           (120 ns: 3 cycles of the synchroniser's lag and the dividers' few ns) fb200 is
//           counted over N_SEARCH = 64 clk cycles (1.28 us): C_SEARCH = 256 counts at
//           exactly 2.40 GHz, one count 1/256 = 0.39 % of frequency. A count of C_SEARCH or
//           more (the oscillator at or above 2.40 GHz at the park voltage) keeps the bit: the
//           code found is the highest code whose count reaches 256. Four trials of 70
//           cycles: 280 cycles, 5.60 us. Only when every trial fails (the code would end at
//           0, never counted) does a fifth window count code 0 (70 cycles, 1.40 us more).
//           Then the nearer of two: the code above the code found (one band lower in
//           frequency) was always the last trial that failed (the found code's bits with
//           its lowest clear bit set and the bits below cleared), so its count is at hand:
//           the code whose count is nearer 256 is taken, the code found on a tie; no window
//           is added. athalf/search.py is this rule in Python (tests/test_search.py holds it
//           to this file's constants and runs this search in Icarus against it).
//           Resolution: a window's count is floor(256 f / 2.40 GHz) or one more, by the
//           phase of fb200 at the window's two samples (the two samples of the counter each
//           lag by the same synchroniser delay, so only their fractions of a cycle differ).
//           The band step at 2.40 GHz (athalf.blockparams.measure(folder, corner,
//           parts=['vco', 'park', 'filter']), transistor band table at the park voltage
//           through the model's quadratics, run at tt, ss_hot and ff_cold):
//             corner   park    band nearest  its count  steps to its neighbours
//             tt       0.854 V 7, 2.4082 GHz 256.9      30.0 / 30.9 MHz, 1.24 / 1.30 %, 3.2 / 3.3 counts
//             ss_hot   0.813 V 5, 2.4055 GHz 256.6      35.0 / 34.6 MHz, 1.46 / 1.46 %, 3.7 / 3.7 counts
//             ff_cold  0.896 V 9, 2.4040 GHz 256.4      26.1 / 25.9 MHz, 1.08 / 1.09 %, 2.8 / 2.8 counts
//           (the step up to the next higher band / down to the next lower): 2.76 to 3.73
//           counts, so one count is 0.27 (ss_hot) to 0.36 (ff_cold) of a step. Each count
//           is off its ideal value 256 f / 2.40 GHz by less than one, so the two counts that
//           the nearer-of-two step compares misjudge the difference of the two bands'
//           distances from 2.40 GHz by less than 2 counts: the band nearest 2.40 GHz is
//           taken whenever the two distances differ by 2 counts or more; otherwise either of
//           the two may be taken, by fb200's phase. A tie keeps the code found, so the code
//           found (the band above 2.40 GHz) can be the farther pick while the distances
//           differ by under 2 counts, the code above (the band below) only while they differ
//           by under 1. A farther pick thus lies less than (step + 2) / 2 counts above
//           2.40 GHz or (step + 1) / 2 below: at ss_hot's 3.73-count step 2.87 counts
//           (1.12 %) above or 2.37 (0.92 %) below, against 1.87 (0.73 %) for the nearest
//           band; at tt's 3.30 2.65 / 2.15 counts (1.03 / 0.84 %), at ff_cold's 2.78 2.39 /
//           1.89 (0.93 / 0.74 %). In the table above the code found is the nearer at every
//           corner, its distance and the code above's 0.9 / 2.4 counts at tt, 0.6 / 3.1 at
//           ss_hot and 0.4 / 2.4 at ff_cold (1.5, 2.5 and 1.9 apart, over the 1-count line):
//           there the nearest band is certain. JUDGE holds for a farther pick too.
//           Not built: a longer window for the final comparison. One more 64-cycle window
//           (70 cycles with its settle, 1.40 us) puts lock at 9.14 + 0.64 (k + 2) us, and
//           with the fifth window at 10.54 + 0.64 (k + 2) us, 12.46 us at k = 1: over the
//           12 us of the specification's section "Rows", row 7.
//           The tuning reach from the park voltage (same runs; to 0.40 V / to 1.30 V, the
//           pump's output range; the bank's weakest band in brackets):
//             tt       band 7 -3.94 % (-10.1 counts) / +2.78 % (+7.1); bands 6, 8 +2.48, +2.39 %
//                      (+6.3, +6.1); [band 15: -3.24 % (-8.3) / +2.12 % (+5.4)]
//             ss_hot   band 5 -2.99 % (-7.7) / +1.77 % (+4.5); bands 4, 6 +1.58, +1.50 %
//                      (+4.0, +3.8); [band 15: -2.51 % (-6.4) / +1.18 % (+3.0)]
//             ff_cold  band 9 -4.59 % (-11.8) / +3.60 % (+9.2); bands 8, 10 +3.29, +3.20 %
//                      (+8.4, +8.2); [band 15: -3.79 % (-9.7) / +2.99 % (+7.7)]
//           (the nearest band's own quadratic takes the measured gain at its lock point,
//           so its reach differs from its neighbours'). The reach upward is the weaker one
//           at every corner, and ss_hot's is the weakest.
//   JUDGE   the count of the code taken must lie within K_CAL = 2 of C_SEARCH, else the
//           calibration can't succeed: state FAIL. K_CAL = 2 accepts a band whose ideal
//           count lies in [253, 259): within 3 counts, 1.17 %, of 2.40 GHz. It accepts the
//           nearest band whenever the bank covers 2.40 GHz at the park voltage and the step
//           there is below 4 counts (1.56 %): that band lies within half a step, so its
//           count is at most floor(step / 2) + 1 = 2 off, and the band taken is no farther
//           by count; the steps at 2.40 GHz are 2.8 to 3.7 counts (ss_hot, 0.26 count to
//           spare). A farther pick (SEARCH) is accepted too: the two counts compared differ
//           by less than the step + 2, so by at most 5 below 4 counts, and the smaller
//           distance, the one taken, is at most 2. Margin: an accepted band is at most
//           1.17 % from 2.40 GHz, and the weakest reach of a band next to 2.40 GHz at any
//           corner is ss_hot's band 6, +1.50 % up (+3.8 counts): 0.33 % (0.8 count, 8 MHz)
//           left; downward 1.6 % or more is left (ss_hot band 6: -2.76 %). A farther pick
//           lies inside the same 1.17 % (at most 1.12 % above and 0.92 % below at ss_hot's
//           step), so this margin holds for it; below 2.40 GHz, where the weaker upward
//           reach is needed, it leaves 1.50 - 0.92 = 0.58 % at ss_hot band 6. The margin is
//           kept for the park voltage's own spread (5 mV is 0.7 MHz at ss_hot's 142 MHz/V)
//           and for the pump's current, which fades within 0.15 V of a rail in the model,
//           so that the end of the range is not needed at lock. K_CAL = 3 would accept
//           1.56 % below 2.40 GHz, beyond ss_hot band 6's reach: a calibration that
//           succeeds on a band the loop cannot pull in. A bank so far off at ss_hot that
//           2.40 GHz fell at band 15 (reach up +1.18 %) would have no margin left; no
//           measured corner comes near it.
//           Drift after calibration: a band moves 39 to 55 MHz (1.6 to 2.3 %) from -40 to
//           125 C, more than the reach that an accepted band may have left (0.33 % up at
//           ss_hot at worst), so the code found at one temperature may not hold at another.
//           The design does not calibrate again on its own: when the loop needs more than
//           the varactor gives, vctrl runs into the end of the pump's range, the loop's
//           phase runs off and then its frequency falls behind 12 times the reference: the
//           phase flag falls first (pok low once fb's edge leaves the sampler's thresholds)
//           and lock falls to TRACK, one loss counted (LOCKED); fb50 then slips against
//           clk50, the slip sum, which runs on in TRACK, reaches K_LOSS (two fb50 cycles
//           slipped: at 0.1 % frequency error in 40 us) and the sequence restarts at PARK;
//           the search takes the band nearest 2.40 GHz at the new temperature (or, as SEARCH
//           states, its neighbour when their distances differ by under 2 counts), and a lock
//           that then holds M_HELD windows clears the loss. Its cost: lock and dcc_en low
//           from the loss for the slip, then PARK 1.10 + SEARCH 5.60 (7.00) + two lock
//           windows 1.28 = 7.98 us (9.38 us with the fifth window) at least, or the phase
//           settling's time plus 0.87 us if later (Budget below), with clk_out at the trial
//           bands' frequencies during the search (the old logic's cold start in the model at
//           tt: -1.01 to +4.25 % off 2.40 GHz, and down to -3.67 % in the pull-in: Run
//           below); before the loss the clock runs slow by the slip. Temperature moves in
//           milliseconds, so this happens a few times at most over the whole range.
//   TRACK   hold low (the loop closes). Two checks run side by side:
//           Frequency (coarse): the lock detector counts fb50 over windows of N_LOCK = 32
//           cycles (0.64 us); the check passes at the end of two windows in a row that each
//           count 32 +- K_LOCK (K_LOCK = 1) and together 64 +- K_LOCK, and stays passed
//           until the next window's end. A locked loop always passes (fb50 and clk50 in a
//           fixed phase: a window's count is off by the difference of its two samples'
//           errors, -1..1, and the pair's too); a loop 3.1 % (two counts in 64) or more off
//           always fails, one less off may pass.
//           Phase: the phase flag (ph_run, the block "phase flag" below) is up after pok
//           has been high at N_PHASE = 32 falling edges of fb200 in a row (160 ns at lock),
//           and falls at the first low; it reaches clk through two flops. Its delay after
//           pok goes high for good: two fb200 edges of pok's flops (10 ns), the 32 highs
//           (160 ns) and two to three clk cycles (40 to 60 ns): 0.23 us at most.
//           Confirmation: conf counts the clk cycles in TRACK with the phase flag up (any
//           low clears it); lock needs it at T_CONF = 32 (0.64 us). Lock rises at the first
//           clk edge in TRACK at which the frequency check has passed, the phase flag is up
//           and has been for T_CONF cycles: 0.81 to 0.87 us after pok goes high for good
//           (the flag's 0.17 to 0.23 us and T_CONF), or at the frequency check's window end
//           if later. From the first reference edge inside the window to lock: at least
//           N_PHASE + 4 T_CONF + 10 = 170 reference edges (0.85 us): pok's two flops, the
//           32 highs, the flag's two clk flops, T_CONF cycles and lock's own edge (the lock
//           test's late case gives 170 to 173; the logic bench's lock_in_phase asks 168).
//           Why N_PHASE = 32: 32 cycles (160 ns) are 4.6 time constants of the loop (its
//           bandwidth about 4 to 5 MHz, a time constant of some 35 ns), so a phase error that
//           has stayed inside the thresholds that long is the loop's settled state; the
//           phase's passages through the window during the pull-in are short (a swing of
//           amplitude A crosses the window's width W in about W / (A 2 pi f)).
//           Why T_CONF (no false lock near the target): a loop that does not pull (pump dead)
//           with a lasting frequency error e keeps its phase inside the window for about
//           W / e, W = tau_lag + tau_lead, and raises lock only if that is 0.85 us or more:
//           lock cannot rise for e > W / 0.85 us. The sampler's thresholds (the sampler bench
//           through athalf.blockparams.measure(folder, corner, parts=['sampler']) on
//           blocks/lock_sampler.spice, transistor PFD and pump, schematic, to +-1.5 ps, on the
//           tree of cec2f9a): tau_lag / tau_lead 64.5 / 67.5 ps at tt, 73.5 / 73.5 at
//           ss_hot, 55.5 / 55.5 at ff_cold, so W = 132, 147 and 111 ps (the logic bench's
//           model at tt takes tt's). The floor: e > 155 ppm at tt, 173 ppm at ss_hot and
//           131 ppm at ff_cold: no lock for any offset over 0.018 % at
//           any corner (the pump_dead_near case, 0.05 %: W / e = 264 ns at tt, under a third
//           of 0.85 us). Without T_CONF the 32 highs alone (0.21 us) let 0.069 to 0.092 %
//           through. Why 0.018 % is enough: a loop that does not pull and sits nearer
//           than that gives a lock of about W / e - 0.85 us, during which clk_out is within
//           0.018 % (0.08 ps of its 417 ps period) of 2.40 GHz, far inside the margin that a
//           core clock's timing closes with, and as close as a crystal reference's own
//           tolerance of some tens of ppm; each such lock's fall is a loss (LOCKED) and the
//           losses report it. Cost: 0.64 us on every lock set by the phase (Budget below).
//           If no lock comes within T_TRACK = 16 windows (10.24 us) of entering TRACK, the
//           search runs again from PARK; after MAX_TRIES = 3 searches without a lock that
//           held M_HELD windows the sequencer stops in FAIL. After a first lock the slip sum
//           (LOCKED) runs on in TRACK: reaching K_LOSS there, the search runs again from
//           PARK (the loss was counted when lock fell). A lock window that ends in TRACK is
//           counted to the time-out whatever its count.
//   LOCKED  lock high; dcc_en rises one cycle later unless the corrector is bypassed. The
//           windows go on: each adds count - 32 to a slip sum that starts at 0 at the first
//           lock after the loop closed (and is not restarted by a relock from TRACK). A
//           locked loop's sum telescopes to the last sample's error (-1..1). Lock falls
//           (loss of lock), and dcc_en with it in the same cycle, on these events alone:
//             - the phase flag falls (pok low at one falling edge of fb200: the phase out of
//               the sampler's window at one reference edge), 50 to 70 ns after that edge
//               (two fb200 edges, two to three clk cycles): state TRACK, the loop stays
//               closed (hold low), and lock rises again as TRACK says (0.81 to 0.87 us
//               after pok is high again, while the frequency check stands);
//             - the slip sum reaches K_LOSS = 3 either way (two fb50 cycles, 96 oscillator
//               cycles, slipped since lock, whatever the frequency error), at a window's end:
//               the sequence restarts at PARK and the search runs again;
//             - the reference is lost (REFERENCE LOST below), within 0.3 us.
//           Not built: a hysteresis that rides out a supply droop. The phase flag falls at
//           the first low of pok, so a droop that pushes fb's edge out of the window for one
//           cycle without a slip (a review's transistor run at tt: -18.8 to -374 ps for a
//           5 %, 10 ns droop) drops lock for the relock's 0.81 to 0.87 us; the loop stays
//           closed, so the core clock keeps running, but dcc_en falls with lock.
//           Each loss is counted; the K_LOSSES-th (K_LOSSES = 3) without a lock that held
//           M_HELD = 16 windows (10.24 us) in between raises cal_fail, a report: the loop
//           stays closed (hold low, bias_en high), the state stays TRACK (or PARK for the
//           slip sum's search), and lock and dcc_en come back as TRACK says; cal_fail then
//           stays high until reset. A lock that holds M_HELD windows clears that count and
//           `tries` (TRACK). Why a report and no FAIL: a loop that relocks after each
//           disturbance is tracking, and opening it (the loop parked, as FAIL does) would stop
//           a working PLL after three phase hits within 10.24 us. Why K_LOSSES = 3: a loop
//           that holds phase loses lock once per disturbance it cannot follow and then holds
//           again, which clears the count; three losses without 10.24 us held in between
//           say that its lock is not to be trusted (a static offset at a threshold, so that
//           pok flickers; a false lock of a loop that does not pull, below the floor above).
//           Why M_HELD = 16: as long as TRACK's time-out, longer than the loop's settling by
//           some fifty times; a loop that does not pull holds a false lock W / e - 0.85 us,
//           10.24 us or more only for e under 10 to 13 ppm (W 111 to 147 ps).
//           Why cal_fail and not a status bit of its own: STATUS has no free bit, the macro's
//           pins and the cosim wrapper's out_vec stay as they are, and cal_fail already
//           meant "the lock cannot be trusted" for the TRACK time-outs (MAX_TRIES). With hold
//           low, cal_fail high is the losses' report; with hold high, FAIL.
//           With the band override on, a loss raises no cal_fail (the count stays at
//           K_LOSSES - 1).
//   FAIL    safe state: bias_en high, hold high (vctrl parked mid-range, loop open), band at
//           the code taken (0 or 15 when the bank misses 2.40 GHz), lock and dcc_en low,
//           cal_fail high; the oscillator, and clk_out, keep running on that band at the park
//           voltage (the cal_fail cases in the model at tt: Run below). The paths into it:
//           from JUDGE (no band within K_CAL: the loop never closed) and from TRACK
//           (MAX_TRIES searches without a lasting lock: the loop was closed and never locked),
//           both with hold high, bias_en high, dcc_en low. The losses of a loop that locks
//           (LOCKED) do not lead here: they raise cal_fail with the loop closed (above). FAIL
//           is left only by reset or by a band override (register CTRL), which clears both
//           counts and cal_fail.
//   REFERENCE LOST (the block "lost reference" below) clk50 is the reference divided by 4,
//           so with the reference gone every flop on clk stops. fb50 keeps running off the
//           oscillator: in its domain N_REFLOSS = 8 fb50 cycles in a row without a clk edge
//           raise the flag rl_f, 9 to 10 fb50 cycles after the last clk edge (its crossing
//           through two flops and the last value, then the 8): 0.18 to 0.20 us at fb50's
//           50 MHz, some 4 % more while the pump, with no reference, pulls the oscillator
//           down before the loop opens, and the last clk edge comes up to 3 reference
//           cycles (15 ns) before the reference's last: 0.3 us at most after the
//           reference's last edge (the logic bench at tt: 0.228 us). At once, with clk stopped:
//           lock and dcc_en low, hold high, CTRL bit 2 (ref_lost) high; bias_en stays high,
//           band and trim as they were. Hold high parks vctrl mid-range (the pump's park,
//           0.74 us at tt from a rail): the loop opens, since with no reference the PFD sees
//           fb alone and pumps vctrl towards a rail (a review's runs of the old logic: the
//           output fell 2.7 to 4.4 % with lock still high). Parked, the oscillator runs on
//           the band taken at the park voltage (within K_CAL's 1.17 % of 2.40 GHz when it was
//           calibrated, and the drift since), and clk_out keeps running through the
//           corrector's pair, comparator and driver (dcc_en low: the detector holds errp =
//           errn, the duty uncorrected): a core clock within about 1 % with lock low, not a
//           stopped one. When the reference returns, clk runs again: rl_f falls after
//           N_REFBACK = 8 clk edges seen (0.16 to 0.22 us), after the sequencer has seen the
//           loss through its two flops (rl_c): lock_q and dcc_q clear and the state goes to
//           PARK with hold high. From TRACK or LOCKED the loop resumes on its band: PARK
//           (1.10 us, from rl_c's fall) and then TRACK with no search (resume), lock as TRACK
//           says: 0.2 + 1.10 + 1.28 = 2.6 us after the return at least, or later as the
//           phase settles (the logic bench at tt: 2.835 us). A search under way starts
//           again from PARK (its windows were spoiled); BIAS and PARK wait again; FAIL stays.
//           A reference back at another frequency that the band does not reach: TRACK's
//           time-out runs the search again (tries). The loss is not counted as a loss of lock.
//           The flag is armed (rl_arm) once it has been read low after the release, so a flag
//           that no fb50 edge has cleared (fb50 idle from power-up) acts nowhere; with fb50
//           idle (the oscillator stopped) no loss can be seen.
//
// Budget of a cold start (rst_n release to lock, the specification's section "Rows", row 7:
// at most 12 us): 2 cycles of reset synchroniser (0.04 us), BIAS 1.00 us, PARK 1.10 us,
// SEARCH 5.60 us: the loop closes at 7.74 us. Lock then comes at
//     7.74 + max(0.64 (k + 2), t_p + 0.87) us,
// where k is the number of windows that the loop's pull-in spoils and t_p the time from the
// loop's close until pok stays high (the phase inside the sampler's thresholds for good);
// 0.87 us is the phase flag's 0.23 us and the confirmation's 0.64 us (T_CONF). For lock by
// 12 us: k <= 3 (10.94 us, 1.06 us inside the row) and t_p <= 3.39 us (4.03 us before
// T_CONF). With t_p <= 0.41 us and k = 0 lock comes at the second window's end, 9.02 us.
// When no trial keeps its bit, the fifth window that counts code 0 makes SEARCH 7.00 us: the
// loop closes at 9.14 us, k <= 2 (11.70 us, 0.30 us inside) and t_p <= 1.99 us (2.63 us
// before). The nearer-of-two step adds no window. A search that runs again after a TRACK
// time-out (10.24 us) does not fit the row. The row-7 cost of T_CONF: 0.64 us on a lock
// that the phase sets, none on one that the frequency windows set; in the model at tt
// (Run below) the cold start's lock moved from 9.000 us to 9.160 us.
//
// Run. This logic (with the confirmation, the lost-reference detector and the losses'
// report), in Icarus, on the tree of cec2f9a with these changes. The lock tests (python3 -m
// pytest tests/test_lock.py: fb200 at 200 MHz, every trial counts 256, band 15): the loop
// closes 7.73 us after the release; with pok high lock rises at 9.01 us (the second window);
// with pok rising at 9.5 us, 0.85 us later (10.35 us: 170 reference edges from pok's first);
// runs of pok of 31, 32 and 150 never lock, and TRACK's three time-outs end in FAIL at 51.85
// us; runs of 200: lock rises 0.80 us into each run and falls at its end, cal_fail at the third
// fall (12.01 us), hold low to the end, lock again at each run; four 20 ns lows of pok 3 us
// apart: lock falls 70 ns after each and returns 0.85 us after pok, cal_fail at the third
// (15.47 us) with the loop closed, lock back after the fourth; the same 12 us apart: four
// losses, no cal_fail; fb200 0.2 % slow after lock: the slip sum restarts the search 22.0 us
// later; clk stopped at 10.0 us: ref_lost, lock's fall and hold's rise at 10.207 us; clk back
// at 12.0 us: ref_lost low at 12.187 us, the loop closed at 13.32 us on band 15 with no
// search, lock at 14.60 us. The planted N_PHASE = 20 (tests/faults/logic_phase_short.patch):
// about 158 edges, under the logic bench's 168.
// In the model (signoff sim signoff/athalf.toml logic --corner tt, the model with this logic
// through d_cosim, block parameters measured on the transistor blocks at tt, the sampler's
// window 64.5 / 67.5 ps; the tree of cec2f9a with these changes): 18 cases, 0 failed checks;
// the random-initial runs 0 wrong values, 0 differing, 468 checks. Lock (us after the release;
// reference edges in phase at the rise 171 to 179, at least 168 asked): cold_start 9.160 (was
// 9.000 before T_CONF: the phase in the window from about 8.3 us, so the confirmation sets the
// time), bypass 9.180, midway 9.020, midway_off 9.280, edge_code15 9.240, edge_code0 10.400
// (the fifth window; 1.60 us inside row 7), override 3.460, pump_quarter 10.180 (1.020 after
// the cold start); relock: lost 0.052 us after the jump, the search again 1.522 us after it,
// lock back 9.078 us after the loss on the rule's band; phase_jump: lost 0.055 us after the
// jump, back 1.200 us later, the loop closed throughout; cal_fail_high / _low / _reach:
// cal_fail at 7.720 / 9.120 / 7.720 us, never lock; pump_dead: never lock (at most 10
// reference edges in a row in phase, the oscillator +0.270 % off), three TRACK time-outs,
// cal_fail at 51.840 us, FAIL; pump_dead_near (the band taken +0.0500 % off at the park
// voltage, the pump dead): never lock, at most 53 reference edges in a row in phase (W / e,
// 265 ns) against 168; ref_stop: ref_lost, lock's and dcc_en's fall and hold's rise 228 ns
// after the reference's last edge, the band kept, clk_out running (+0.234 % off 2.40 GHz over
// the last 0.5 us of the loss); ref_return: ref_lost low 209 ns after the return, the loop
// closed 1.335 us after it with no search, lock 2.835 us after it; phase_hits (hits at 10.0,
// 11.6, 13.2 us): lock lost 0.055 / 0.060 / 0.060 us after each and back 1.200 us later each
// time, cal_fail at 13.164 us with the third loss, hold low and the band kept to the end,
// locked at the end. The reset test (signoff sim signoff/athalf.toml reset --corner tt, same
// tree): 156 check lines of three phases, 0 wrong values, 0 unknown outputs, 0 of the 47 flops
// its watch lists unknown (the watch lacks the new flops: rtl/tb/athalf_ctrl_flops.sv). The
// routed logic (signoff sim signoff/athalf.toml flow --corner tt, same tree): with the
// counters' single W-bit incrementer, setup slack -0.0685 ns at the slow corner on the kit's
// maximum RC (fb200's incrementer, bin[0] to bin[9]; +0.0168 ns on the flow's own parasitics),
// hold +0.080 ns (fast corner, minimum RC), 0 route violations: the setup row missed, hence the
// counters in two parts (athalf_fbcount; with the parts W / 2 wide the detailed router kept 5
// met3 spacing violations through 29 iterations and the run was stopped). With the low part
// W - 3 bits wide (this logic): setup slack +0.261 ns (slow corner, maximum RC; fb200's counter,
// bin[2] to gray[6]; +0.327 ns on the flow's parasitics), hold +0.1005 ns (fast corner, minimum
// RC), 0 route violations, pok's input path +0.400 ns (slow corner, maximum RC), 296 s of wall
// time.
//
// Band override (register CTRL): band follows the override code at once; the search is
// skipped (aborted if running), the loop closes after PARK, TRACK has no timeout, and no
// cal_fail comes from the search or from losses of lock. Corrector bypass: dcc_en stays low.
`timescale 1ns / 1ps

module athalf_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb50,
    input  logic       fb200,
    input  logic       pok,
    input  logic       reg_we,
    input  logic [1:0] reg_addr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [7:0] reg_wdata,  // bits 3:2 of CTRL and 7:3 of TRIM are not used
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [7:0] reg_rdata,
    output logic       bias_en,
    output logic       hold,
    output logic [3:0] band,
    output logic [2:0] trim,
    output logic       dcc_en,
    output logic       lock,
    output logic       cal_fail
);
    localparam int T_BIAS    = 50;  // cycles, bias start-up wait
    localparam int T_PARK    = 55;  // cycles, vctrl park wait
    localparam int T_SETTLE  = 6;   // cycles after each band change before a window
    localparam int N_SEARCH  = 64;  // cycles, search window
    localparam int C_SEARCH  = 256; // fb200 counts in a search window at exactly 2.40 GHz
    localparam int K_CAL     = 2;   // counts, |count - C_SEARCH| that calibration accepts
    localparam int N_LOCK    = 32;  // cycles, lock-detector window; also the nominal count
    localparam int K_LOCK    = 1;   // counts, |count - N_LOCK| for a good window
    localparam int K_LOSS    = 3;   // counts of slip sum for loss of lock
    localparam int T_TRACK   = 16;  // windows in TRACK before the search runs again
    localparam int MAX_TRIES = 3;   // searches without lock held M_HELD windows before FAIL
    localparam int N_PHASE   = 32;  // fb200 cycles in a row with pok high for the phase flag
    localparam int K_LOSSES  = 3;   // losses of lock without M_HELD windows held before FAIL
    localparam int M_HELD    = 16;  // windows of lock held that clear tries and losses
    localparam int T_CONF    = 32;  // cycles the phase flag stays up in TRACK before lock
    localparam int N_REFLOSS = 8;   // fb50 cycles without a clk50 edge: the reference is lost
    localparam int N_REFBACK = 8;   // clk50 edges seen again before the loss flag falls

    // the same as signed numbers for the compares
    localparam logic signed [10:0] SC_SEARCH = 11'(C_SEARCH), SK_CAL = 11'(K_CAL);
    localparam logic signed [8:0] SN_LOCK = 9'(N_LOCK), SK_LOCK = 9'(K_LOCK);
    localparam logic signed [5:0] SK_LOSS = 6'(K_LOSS);

    localparam logic [1:0] A_CTRL = 2'd0, A_TRIM = 2'd1, A_STATUS = 2'd2, A_COUNT = 2'd3;

    typedef enum logic [2:0] {
        S_BIAS   = 3'd0,
        S_PARK   = 3'd1,
        S_SETTLE = 3'd2,
        S_WINDOW = 3'd3,
        S_TRACK  = 3'd4,
        S_LOCKED = 3'd5,
        S_FAIL   = 3'd6
    } state_t;

    // ---------------------------------------------------------------- resets
    // clk domain: asserted with rst_n, released two clk edges later.
    logic [1:0] rsync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rsync <= 2'b00;
        else        rsync <= {rsync[0], 1'b1};
    logic rst_i_n;
    assign rst_i_n = rsync[1];

    // ---------------------------------------------------------------- feedback counters
    // fb50 (the lock detector's) on 8 bits, fb200 (the band search's) on 10 bits: a search
    // window counts 256 at 2.40 GHz, 1023 at most before it wraps (9.6 GHz).
    logic [7:0] fcnt;
    logic [9:0] scnt_now;
    athalf_fbcount #(.W(8))  u_fb50  (.clk(clk), .fbclk(fb50),  .rst_n(rst_n), .rst_i_n(rst_i_n),
                                      .count(fcnt));
    athalf_fbcount #(.W(10)) u_fb200 (.clk(clk), .fbclk(fb200), .rst_n(rst_n), .rst_i_n(rst_i_n),
                                      .count(scnt_now));

    // ---------------------------------------------------------------- phase flag
    // pok (the lock sampler's output: fb's and ref's last rising edges within its thresholds)
    // is sampled on fb200's FALLING edge through two flops: fb200 (div3_cmos, high one period
    // in three) falls a third of a period after its rise, 1.67 ns at lock, after the sampler's
    // updates, which settle 0.17 to 0.37 ns after the later rising edge of ref and fb, pok one
    // gate later (the sampler bench at commit 3eb81e4, schematic). A sample right on a
    // threshold can leave pok between the rails for a cycle: pok1 is a synchroniser, and only
    // pok2 is counted. A run counter in the same falling-edge domain counts the highs in a row
    // and sets the flag ph_run at the N_PHASE-th: a 5-bit saturating count, its incrementer a
    // few gates (no long carry). Any low clears both. The flag crosses to clk through two flops
    // (ph_c): one bit, from a flop. rst_n clears these flops at once; with fb200 idle they keep
    // 0 and the flag stays low, whatever pok does. Their release needs no synchroniser: every D
    // input but the first flop's is 0 at the release.
    // verilator lint_off SYNCASYNCNET
    logic       pok1, pok2;    // pok on fb200's falling edges
    // verilator lint_on SYNCASYNCNET
    logic [4:0] ph_cnt;        // highs in a row, less one, up to N_PHASE - 1
    logic       ph_run;        // N_PHASE highs in a row
    always_ff @(negedge fb200 or negedge rst_n)
        if (!rst_n) begin
            pok1   <= 1'b0;
            pok2   <= 1'b0;
            ph_cnt <= 5'd0;
            ph_run <= 1'b0;
        end else begin
            pok1 <= pok;
            pok2 <= pok1;
            if (!pok2) begin
                ph_cnt <= 5'd0;
                ph_run <= 1'b0;
            end else if (ph_cnt == 5'(N_PHASE - 1)) ph_run <= 1'b1;
            else ph_cnt <= ph_cnt + 5'd1;
        end
    logic [1:0] ph_sync;       // ph_run in clk's domain
    always_ff @(posedge clk or negedge rst_i_n)
        if (!rst_i_n) ph_sync <= 2'b00;
        else          ph_sync <= {ph_sync[0], ph_run};
    logic ph_c;
    assign ph_c = ph_sync[1];

    // ---------------------------------------------------------------- lost reference
    // clk50 is the reference divided by 4: with the reference gone every clk flop stops. fb50
    // keeps running off the oscillator, so the loss is seen in fb50's domain: ctog turns over
    // at every clk edge and crosses to fb50 through two flops (one bit, from a flop); rl_cnt
    // counts fb50 edges at which it did not change (at most two in a row while clk runs: a
    // sample on the edge sees the old or the new value), and at the N_REFLOSS-th in a row the
    // flag rl_f rises. It falls again only after N_REFBACK changes of ctog have been seen, long
    // after clk's own synchroniser (rl_c, two clk flops) has shown the loss to the sequencer.
    // rl_f gates lock and dcc_en low and hold high at once (the outputs below), without clk;
    // with fb50 idle (the oscillator stopped) nothing is counted and nothing is flagged.
    // rst_n clears these flops at once; at the release only rl_cnt's lowest bit can change at
    // the first fb50 edge, so it needs no synchroniser.
    logic       ctog;          // turns over at every clk edge
    always_ff @(posedge clk or negedge rst_i_n)
        if (!rst_i_n) ctog <= 1'b0;
        else          ctog <= !ctog;
    // verilator lint_off SYNCASYNCNET
    logic [2:0] rl_s;          // ctog in fb50's domain: two synchroniser flops and the last value
    // verilator lint_on SYNCASYNCNET
    // rl_cnt: fb50 edges in a row without a clk edge, less one; rl_back: clk edges seen since
    // the flag rose, less one; rl_f: the reference is lost (fb50's domain)
    logic [2:0] rl_cnt, rl_back;
    logic       rl_f;
    always_ff @(posedge fb50 or negedge rst_n)
        if (!rst_n) begin
            rl_s    <= 3'b000;
            rl_cnt  <= 3'd0;
            rl_back <= 3'd0;
            rl_f    <= 1'b0;
        end else begin
            rl_s <= {rl_s[1:0], ctog};
            if (rl_s[2] != rl_s[1]) begin
                rl_cnt <= 3'd0;
                if (rl_f) begin
                    if (rl_back == 3'(N_REFBACK - 1)) rl_f <= 1'b0;
                    else rl_back <= rl_back + 3'd1;
                end
            end else if (rl_cnt == 3'(N_REFLOSS - 1)) begin
                rl_f    <= 1'b1;
                rl_back <= 3'd0;
            end else rl_cnt <= rl_cnt + 3'd1;
        end
    // rl_f in clk's domain, reset high: rl_c falls only once rl_f has been read low twice after
    // the release, and that arms the detector (rl_arm, kept until reset). Until then rl_f acts
    // nowhere: a flag that no fb50 edge has cleared (fb50 idle since power-up, where only the
    // level of rst_n could clear it and a two-state simulator starting with rst_n low gives
    // it no edge) can neither gate the outputs nor restart the sequence.
    logic [1:0] rl_sync;
    logic       rl_arm;
    always_ff @(posedge clk or negedge rst_i_n)
        if (!rst_i_n) begin
            rl_sync <= 2'b11;
            rl_arm  <= 1'b0;
        end else begin
            rl_sync <= {rl_sync[0], rl_f};
            if (!rl_sync[1]) rl_arm <= 1'b1;
        end
    logic rl_c, rl_out;
    assign rl_c   = rl_sync[1] && rl_arm;  // the sequencer's view
    assign rl_out = rl_f && rl_arm;        // the outputs' (clk stopped or not)

    // ---------------------------------------------------------------- registers
    logic       ovr_en, bypass;
    logic [3:0] ovr_band;
    logic [2:0] trim_q;
    always_ff @(posedge clk or negedge rst_i_n)
        if (!rst_i_n) begin
            ovr_en   <= 1'b0;
            bypass   <= 1'b0;
            ovr_band <= 4'd0;
            trim_q   <= 3'b100;
        end else if (reg_we) begin
            case (reg_addr)
                A_CTRL: begin
                    ovr_en   <= reg_wdata[0];
                    bypass   <= reg_wdata[1];
                    ovr_band <= reg_wdata[7:4];
                end
                A_TRIM:  trim_q <= reg_wdata[2:0];
                default: ;  // STATUS and COUNT are read-only
            endcase
        end

    // ---------------------------------------------------------------- sequencer
    state_t            state;
    logic [7:0]        tmr;        // cycles left in the present wait or window
    logic [7:0]        start;      // fcnt at a lock window's start
    logic [9:0]        sstart;     // scnt_now at a search window's start
    logic [7:0]        last;       // COUNT: the last window's count less its nominal
    logic [3:0]        code;       // bits kept by the search
    logic [3:0]        band_q;     // the code driven while no override
    logic [1:0]        bitn;       // the bit the present trial sets
    logic              zcheck;     // the present window counts code 0
    logic [9:0]        best;       // count of the code found so far (the last kept trial)
    logic              kept;       // some trial was kept
    logic [9:0]        above;      // count of the last failed trial: the code above the found
    logic              failed;     // some trial failed
    logic              pgood;      // the previous lock window was good
    logic signed [1:0] pd;         // its count - N_LOCK
    logic              fok;        // the last two lock windows passed (lock_now at the last end)
    logic signed [4:0] slip;       // slip sum since the first lock after the search
    logic              sact;       // the slip sum runs (lock rose since the loop closed)
    logic [4:0]        twin;       // windows spent in TRACK
    logic [1:0]        tries;      // searches without lock held for M_HELD windows
    logic [1:0]        losses;     // losses of lock without lock held for M_HELD windows
    logic [4:0]        held;       // windows ended in LOCKED since lock rose, up to M_HELD
    logic              bias_q, hold_q, lock_q, dcc_q, fail_q;
    logic              resume;     // PARK closes the loop on the band it has (no search)
    logic [5:0]        conf;       // clk cycles of the phase flag up in TRACK, up to T_CONF

    logic [7:0]        cnt;        // count of the lock window that ends now
    assign cnt = fcnt - start;
    logic signed [8:0] dlock;      // cnt - N_LOCK
    assign dlock = $signed({1'b0, cnt}) - SN_LOCK;
    logic [9:0]        scnt;       // count of the search window that ends now
    assign scnt = scnt_now - sstart;
    logic signed [10:0] dsearch;   // scnt - C_SEARCH
    assign dsearch = $signed({1'b0, scnt}) - SC_SEARCH;
    // judgement of a search window that ends now (athalf/search.py is the same rule)
    logic              keep;       // the trial's count is C_SEARCH or more: keep its bit
    assign keep = (scnt >= 10'(C_SEARCH)) && !zcheck;
    logic              fails;      // the trial's bit is not kept
    assign fails = !keep && !zcheck;
    logic [3:0]        ncode;      // the kept bits with this window
    assign ncode = keep ? band_q : code;
    logic [9:0]        nbest;      // count of the code found, with this window
    assign nbest = (keep || zcheck) ? scnt : best;
    logic              nkept;      // some code has been counted
    assign nkept = kept || keep || zcheck;
    logic [9:0]        nabove;     // count of the code above the found, with this window
    assign nabove = fails ? scnt : above;
    logic              nfailed;    // the code above the found was counted
    assign nfailed = failed || fails;
    // nearest of the two: the code above the found (one band lower in frequency) when its
    // count is nearer C_SEARCH, the code found on a tie; no window is added
    logic signed [10:0] dbest, dabove, adbest, adabove;
    assign dbest   = $signed({1'b0, nbest}) - SC_SEARCH;
    assign dabove  = $signed({1'b0, nabove}) - SC_SEARCH;
    assign adbest  = dbest < 0 ? -dbest : dbest;
    assign adabove = dabove < 0 ? -dabove : dabove;
    logic              take_above; // the code above is nearer
    assign take_above = nfailed && (adabove < adbest);
    logic [3:0]        tcode;      // the code taken
    assign tcode = take_above ? ncode + 4'd1 : ncode;
    logic              cal_ok;     // the code taken is within K_CAL counts
    assign cal_ok = (take_above ? adabove : adbest) <= SK_CAL;
    logic [7:0]        sdev;       // dsearch as a signed 8-bit number, saturated (COUNT)
    assign sdev = dsearch > 11'sd127 ? 8'h7f : dsearch < -11'sd128 ? 8'h80 : 8'(dsearch);
    logic signed [5:0] slip_n;     // slip sum with this window
    assign slip_n = 6'(slip) + 6'(dlock);
    logic              win_good;   // this lock window is good
    assign win_good = (dlock >= -SK_LOCK) && (dlock <= SK_LOCK);
    logic signed [2:0] pair;       // the slip of this window and the previous one
    assign pair = 3'(pd) + 3'(dlock);
    logic              lock_now;   // two good windows in a row with a pair slip within K_LOCK
    assign lock_now = win_good && pgood && (pair >= -3'(SK_LOCK)) && (pair <= 3'(SK_LOCK));
    logic              wend;       // a lock window ends now (TRACK, LOCKED)
    assign wend = (tmr == 8'd0);
    logic              freq_ok;    // the frequency check: the last two windows, with this one
    assign freq_ok = wend ? lock_now : fok;
    logic              slip_out;   // the slip sum with this window reaches K_LOSS either way
    assign slip_out = sact && wend && (slip_n >= SK_LOSS || slip_n <= -SK_LOSS);
    logic              fail_loss;  // a loss of lock now is the K_LOSSES-th: FAIL
    assign fail_loss = !ovr_en && (losses == 2'(K_LOSSES - 1));
    logic              conf_ok;    // the phase flag has been up T_CONF cycles in TRACK
    assign conf_ok = (conf == 6'(T_CONF));

    // the confirmation: the phase flag up T_CONF clk cycles in a row in TRACK
    always_ff @(posedge clk or negedge rst_i_n)
        if (!rst_i_n) conf <= 6'd0;
        else if (!ph_c || state != S_TRACK) conf <= 6'd0;
        else if (!conf_ok) conf <= conf + 6'd1;

    // Entry into TRACK, the one place for it: from PARK with the band override, from the
    // search when the override is written during it, and from JUDGE when the code taken is
    // within K_CAL. The loop closes (hold low) and the first lock window starts at once; the
    // previous-window flag and the TRACK window count start again. Called only from the
    // sequencer's always_ff below, so its nonblocking assignments are that block's.
    task automatic enter_track();
        state  <= S_TRACK;
        hold_q <= 1'b0;
        resume <= 1'b0;
        start  <= fcnt;
        tmr    <= 8'(N_LOCK - 1);
        pgood  <= 1'b0;
        fok    <= 1'b0;
        sact   <= 1'b0;
        slip   <= 5'sd0;
        twin   <= 5'd0;
    endtask

    // The end of a lock window in TRACK or LOCKED: the next window starts, its count goes to
    // COUNT, the frequency check's flags follow, the slip sum adds it while it runs.
    task automatic window_end();
        last  <= 8'(dlock);
        start <= fcnt;
        tmr   <= 8'(N_LOCK - 1);
        pgood <= win_good;
        pd    <= 2'(dlock);
        fok   <= lock_now;
        if (sact) slip <= 5'(slip_n);
    endtask

    // Entry into PARK from the loop (a TRACK timeout, a slip sum): hold, the park wait.
    task automatic enter_park();
        state  <= S_PARK;
        hold_q <= 1'b1;
        tmr    <= 8'(T_PARK - 1);
        resume <= 1'b0;
    endtask

    // Entry into FAIL, the safe state (the loop open): from JUDGE and TRACK's time-outs.
    task automatic enter_fail();
        state  <= S_FAIL;
        hold_q <= 1'b1;
        fail_q <= 1'b1;
    endtask

    always_ff @(posedge clk or negedge rst_i_n)
        if (!rst_i_n) begin
            state  <= S_BIAS;
            tmr    <= 8'(T_BIAS - 1);
            start  <= 8'd0;
            sstart <= 10'd0;
            last   <= 8'd0;
            code   <= 4'd0;
            band_q <= 4'd8;
            bitn   <= 2'd3;
            zcheck <= 1'b0;
            best   <= 10'd0;
            kept   <= 1'b0;
            above  <= 10'd0;
            failed <= 1'b0;
            pgood  <= 1'b0;
            pd     <= 2'sd0;
            fok    <= 1'b0;
            slip   <= 5'sd0;
            sact   <= 1'b0;
            twin   <= 5'd0;
            tries  <= 2'd0;
            losses <= 2'd0;
            held   <= 5'd0;
            bias_q <= 1'b0;
            hold_q <= 1'b1;
            lock_q <= 1'b0;
            dcc_q  <= 1'b0;
            fail_q <= 1'b0;
            resume <= 1'b0;
        end else if (rl_c) begin
            // the reference is lost (or has just come back): lock and dcc_en low, the loop
            // open at the park voltage; a closed loop resumes on its band after PARK (no
            // search), a search runs again from PARK, BIAS and PARK wait again, FAIL stays
            bias_q <= 1'b1;
            lock_q <= 1'b0;
            dcc_q  <= 1'b0;
            case (state)
                S_TRACK, S_LOCKED: begin
                    enter_park();
                    resume <= 1'b1;
                end
                S_SETTLE, S_WINDOW: enter_park();
                S_PARK: begin
                    hold_q <= 1'b1;
                    tmr    <= 8'(T_PARK - 1);
                end
                S_BIAS: tmr <= 8'(T_BIAS - 1);
                default: ;
            endcase
        end else begin
            bias_q <= 1'b1;
            case (state)
                S_BIAS: begin
                    hold_q <= 1'b1;
                    if (tmr == 8'd0) begin
                        state <= S_PARK;
                        tmr   <= 8'(T_PARK - 1);
                    end else tmr <= tmr - 8'd1;
                end

                S_PARK: begin
                    hold_q <= 1'b1;
                    if (tmr != 8'd0) tmr <= tmr - 8'd1;
                    else if (ovr_en || resume) begin
                        // override: no search, close the loop on the given band; after a
                        // lost reference, on the band it had
                        enter_track();
                    end else begin
                        // search: the first trial sets bit 3
                        state  <= S_SETTLE;
                        tmr    <= 8'(T_SETTLE - 1);
                        code   <= 4'd0;
                        band_q <= 4'b1000;
                        bitn   <= 2'd3;
                        zcheck <= 1'b0;
                        kept   <= 1'b0;
                        best   <= 10'd0;
                        failed <= 1'b0;
                        above  <= 10'd0;
                    end
                end

                S_SETTLE, S_WINDOW: begin
                    if (ovr_en) begin
                        // an override written during the search ends it
                        enter_track();
                    end else if (tmr != 8'd0) tmr <= tmr - 8'd1;
                    else if (state == S_SETTLE) begin
                        state  <= S_WINDOW;
                        sstart <= scnt_now;
                        tmr    <= 8'(N_SEARCH - 1);
                    end else begin
                        // a search window ends: judge the trial
                        last   <= sdev;
                        code   <= ncode;
                        best   <= nbest;
                        kept   <= nkept;
                        above  <= nabove;
                        failed <= nfailed;
                        if (!zcheck && bitn != 2'd0) begin
                            // next trial
                            bitn   <= bitn - 2'd1;
                            band_q <= ncode | (4'd1 << (bitn - 2'd1));
                            state  <= S_SETTLE;
                            tmr    <= 8'(T_SETTLE - 1);
                        end else if (!nkept) begin
                            // every trial failed: count code 0 itself
                            zcheck <= 1'b1;
                            band_q <= 4'd0;
                            state  <= S_SETTLE;
                            tmr    <= 8'(T_SETTLE - 1);
                        end else begin
                            // the nearest of the code found and the code above it
                            band_q <= tcode;
                            if (cal_ok) enter_track();
                            else begin
                                state  <= S_FAIL;
                                fail_q <= 1'b1;
                            end
                        end
                    end
                end

                S_TRACK: begin
                    hold_q <= 1'b0;
                    if (!wend) tmr <= tmr - 8'd1;
                    else window_end();
                    if (slip_out) begin
                        // lock fell on phase and the loop has slipped K_LOSS since: search
                        // again (the loss was counted when lock fell)
                        enter_park();
                    end else if (freq_ok && ph_c && conf_ok) begin
                        // lock: the frequency check passed and the phase flag is up, and
                        // has been for T_CONF cycles
                        state  <= S_LOCKED;
                        lock_q <= 1'b1;
                        held   <= 5'd0;
                        if (!sact) begin
                            // the first lock since the loop closed: the slip sum starts
                            sact <= 1'b1;
                            slip <= 5'sd0;
                        end
                    end else if (wend) begin
                        if (!ovr_en && twin == 5'(T_TRACK - 1)) begin
                            if (tries == 2'(MAX_TRIES - 1)) enter_fail();
                            else begin
                                tries <= tries + 2'd1;
                                enter_park();
                            end
                        end else twin <= twin + 5'd1;
                    end
                end

                S_LOCKED: begin
                    dcc_q <= !bypass;
                    if (!wend) tmr <= tmr - 8'd1;
                    else begin
                        window_end();
                        if (held == 5'(M_HELD - 1)) begin
                            // lock has held M_HELD windows: a lasting lock
                            tries  <= 2'd0;
                            losses <= 2'd0;
                        end
                        if (held != 5'(M_HELD)) held <= held + 5'd1;
                    end
                    if (slip_out || !ph_c) begin
                        // loss of lock: lock and dcc_en fall together
                        lock_q <= 1'b0;
                        dcc_q  <= 1'b0;
                        if (losses != 2'(K_LOSSES - 1)) losses <= losses + 2'd1;
                        // the K_LOSSES-th: cal_fail reports it, the loop stays closed
                        if (fail_loss) fail_q <= 1'b1;
                        if (slip_out) enter_park();        // the slip sum: search again
                        else begin
                            // the phase flag fell: the loop stays closed
                            state <= S_TRACK;
                            twin  <= 5'd0;
                        end
                    end
                end

                S_FAIL: begin
                    hold_q <= 1'b1;
                    lock_q <= 1'b0;
                    dcc_q  <= 1'b0;
                    if (ovr_en) begin
                        // a band override leaves the stopped state, with a fresh count
                        state  <= S_PARK;
                        fail_q <= 1'b0;
                        tmr    <= 8'(T_PARK - 1);
                        tries  <= 2'd0;
                        losses <= 2'd0;
                    end
                end

                default: begin
                    state  <= S_FAIL;
                    hold_q <= 1'b1;
                    fail_q <= 1'b1;
                end
            endcase
        end

    // ---------------------------------------------------------------- outputs
    // rl_out (the reference lost) acts at once, clk stopped or not: hold high, lock and dcc_en
    // low; the sequencer's own flops follow once clk runs again (rl_c)
    assign bias_en  = bias_q;
    assign hold     = hold_q || rl_out;
    assign band     = ovr_en ? ovr_band : band_q;
    assign trim     = trim_q;
    assign dcc_en   = dcc_q && !rl_out;
    assign lock     = lock_q && !rl_out;
    assign cal_fail = fail_q;

    always_comb
        case (reg_addr)
            A_CTRL:   reg_rdata = {ovr_band, 1'b0, rl_out, bypass, ovr_en};
            A_TRIM:   reg_rdata = {5'b00000, trim_q};
            A_STATUS: reg_rdata = {band, hold, dcc_en, cal_fail, lock};
            A_COUNT:  reg_rdata = last;
            default:  reg_rdata = 8'd0;
        endcase
endmodule

// athalf_fbcount: the count of FBCLK's rising edges, read in clk's domain. A Gray-code
// counter clocked by fbclk, reset by rst_n and released by fbclk's own edges through two
// flops (with fbclk idle it stays 0), crosses to clk through two flops and is turned back to
// binary: only one bit changes a count, so a sample taken mid-change is the old or the new
// count, never another value; the read count lags fbclk by the synchroniser's two or three
// clk cycles.
/* verilator lint_off DECLFILENAME */
module athalf_fbcount #(
    parameter int W = 8
) (
    input  logic         clk,
    input  logic         fbclk,
    input  logic         rst_n,     // asynchronous, raw
    input  logic         rst_i_n,   // clk's synchronised reset
    output logic [W-1:0] count
);
    // verilator lint_off SYNCASYNCNET
    logic [1:0] fsync;
    // verilator lint_on SYNCASYNCNET
    always_ff @(posedge fbclk or negedge rst_n)
        if (!rst_n) fsync <= 2'b00;
        else        fsync <= {fsync[0], 1'b1};

    // The binary count in two parts: the low L = W - 3 bits count every edge, the high 3
    // step when `wrap` (the low part all ones, registered a count ahead) says the low part
    // wraps now, so no carry runs through all W bits in one period (fb200's incrementer was
    // the routed logic's slowest path); the count is the same as one W-bit incrementer's.
    localparam int L = W - 3;
    logic [W-1:0] bin, gray, nxt;
    logic         wrap;
    assign nxt = {bin[W-1:L] + (W - L)'(wrap), bin[L-1:0] + L'(1)};
    always_ff @(posedge fbclk or negedge fsync[1])
        if (!fsync[1]) begin
            bin  <= '0;
            gray <= '0;
            wrap <= 1'b0;
        end else begin
            bin  <= nxt;
            gray <= nxt ^ (nxt >> 1);
            wrap <= &nxt[L-1:0];
        end

    logic [W-1:0] g1, g2;
    always_ff @(posedge clk or negedge rst_i_n)
        if (!rst_i_n) begin
            g1 <= '0;
            g2 <= '0;
        end else begin
            g1 <= gray;
            g2 <= g1;
        end

    always_comb begin
        count[W-1] = g2[W-1];
        for (int i = W - 2; i >= 0; i--) count[i] = count[i + 1] ^ g2[i];
    end
endmodule
/* verilator lint_on DECLFILENAME */
