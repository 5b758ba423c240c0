# Logic: a lost reference went unseen

**What did not work.** In a design review's runs of the model with the real logic through
d_cosim (main at 523b3fd, cold start from reset), the reference stopped at 10 us: lock and
dcc_en stayed high while the output fell 3.6 / 2.7 / 4.4 % (tt / ss_hot / ff_cold).

**Cause.** The logic runs on clk50, the reference divided by four, so every flop of the
sequencer and the lock detector froze with the reference; with no reference edges the PFD saw
fb alone and pumped vctrl towards a rail.

**Fix.** A detector in fb50's domain (rtl/athalf_ctrl.sv, the block "lost reference" and the
header's REFERENCE LOST): fb50 runs off the oscillator, and 8 fb50 cycles without a change of a
clk-domain toggle raise a flag that gates lock and dcc_en low and hold high at once (the loop
parked, clk_out on the band taken), and reads as CTRL bit 2. When the reference returns, a
closed loop resumes on its band after the park wait, with no search. In the logic bench at tt
the flag and lock's fall came 228 ns after the reference's last edge (ref_stop), and lock
returned 2.835 us after the reference did (ref_return); tests/test_lock.py's refstop runs
check the same in Icarus.
