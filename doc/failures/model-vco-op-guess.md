# The oscillator table's operating point voided again, with the bias drawn

- What failed: with the bias block drawn and its extraction in every bench, the model and
  ends benches stopped at tt (`signoff sim signoff/athalf.toml model vco ends --corner tt`):
  the table's deck at 1.30 V (blockparams' vco_bands, band 7) printed "Error: 950.988 out of
  range for cosh, in line b.xvco.xvn.bcg" during source stepping (after "singular matrix:
  check node xvco.xvp.p2"); ngspice finished the point, but the Error line voids the run
  (athalf.ngspice's strict check). The same deck with the schematic bias had run at every
  corner and in every fault.
- Cause: as in doc/failures/model-vco-op-cosh-overflow.md, every operating point of
  benches/model_vco.sp fails plain Newton from the deck's own guess (outp, outn and the tail
  only) and falls back to a stepping method, whose iterates can put a varactor's charge out
  of range: which input trips it is a matter of chance, and the bias's extracted nets moved
  the path.
- Fix: each vctrl level's operating point is solved first at band code 15 in a run of its own
  whose errors are let pass (blockparams.vco_start: only a guess, as athalf.vcobench's
  start_points has done for the oscillator bench), and every deck that makes a figure starts
  from that level's .nodeset, one deck a level; from it plain Newton converges, with no
  stepping in any figure's deck (the same run again: model and ends at tt, every log of
  vco_park, vco_bands and vco_lock free of stepping notes). Figures at tt against the
  clean-clone CI run at 4d721bd (schematic bias): kvco_mhz_per_v 183.11 against 183.21,
  icp_gain_ua 114.70 against 114.65, v_lock_v 0.81815 against 0.81802, bandwidth_mhz 4.661
  against 4.6617, cold_start_us 8.96 as before; bias_start_us 0.5596 against 0.5366 (the
  extracted bias starts 3 to 5 % slower, blocks/bias.spice). A start run of two levels took
  4.9 s (the machine at a load average of 7).
