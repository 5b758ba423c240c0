# The pump deck's time step: fine at tt, not at ff_cold

- What failed: benches/model_pump.sp at a 5 ps time step (2 ps before) moved icp_gain_a by
  +0.11 % and pfd_reset_s by +0.07 % at tt, but icp_gain_a by -0.91 % at ff_cold. At 4 ps
  the ff_cold run stopped with "Timestep too small" (node vm#branch, 32.5 ns); 3 ps gave
  -0.12 % there.
- Cause: the gain is the slope of charges of about 1 fC per 10 ps of offset; ff_cold's
  faster PFD and pump edges need the finer step, and the run's convergence depends on it.
- Fix: the deck keeps 2 ps (tests/test_blockparams.py holds it); only the detector deck
  (benches/model_dcc.sp) went to 5 ps, within 0.13 % of 2 ps at tt, ss_hot and ff_cold.
