# Logic: false lock of a loop that does not pull, near the target

**What did not work.** In a design review's runs (the model with the pump dead, the band's
park frequency 500 ppm above 2.40 GHz on a scaled table, main at 523b3fd), lock rose for
120 ns at 15.92, 25.92 and 46.06 us at tt, dcc_en with it, before cal_fail.

**Cause.** The frequency windows (K_LOCK = 1) pass any loop within about 3 %, so the phase
flag's 32 highs of pok decided alone; a loop off by e keeps its phase in the sampler's window
W for about W / e, over 160 ns for e under W / 160 ns (0.069 to 0.092 % at the corners).

**Fix.** A confirmation: lock needs the phase flag up for T_CONF = 32 more clk cycles
(0.64 us) in TRACK, so the phase must stay inside the window for 0.85 us at least: no lock
above W / 0.85 us, 0.018 % at the worst corner (rtl/athalf_ctrl.sv header, TRACK). Its cost:
0.64 us on a lock that the phase sets (the cold start at tt: 9.000 to 9.160 us in the logic
bench). The logic bench's pump_dead_near case (0.05 %) must not lock, and its lock_in_phase
rule now counts the edges from the first one in the window to lock (168 at least), which a
logic with N_PHASE = 20 fails (tests/faults/logic_phase_short.patch).
