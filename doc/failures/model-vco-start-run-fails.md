# Model bench: the oscillator deck's starting guesses ended its run

- What failed: at ss, 1.71 V, 27 C (a row 3 point) the model bench stopped in
  blockparams.vco_start: the run that solves band 15's operating point at each table vctrl
  (0.40 and 1.30 V) put vctrl at 218.9 V at its first level, and ngspice exited at the second
  ("-1002.61 out of range for cosh", "Timestep too small"), so the whole bench voided. With
  that fixed, the same point stopped at the cold start's operating point, vctrl 0.898 V:
  that level and 1 mV either side each failed alone.
- Cause: as in doc/failures/model-vco-op-cosh-overflow.md, source stepping from the deck's
  own guess can carry a varactor's charge out of cosh's range, by chance at a given input;
  the start's run, which makes only a guess, had no way past it, and an off solution was
  taken as a guess unchecked.
- Fix: a level's solution must put vctrl within START_VCTRL (1 mV) of the level, else it
  failed; when the start's run fails, each level is solved in a run of its own, and a level
  that fails alone takes the solution at the first of START_NUDGES (1, -1, 5, -5, 20, -20 mV
  away) that solves as its guess: the deck that makes the figure still solves its own point
  from there. At ss, 27 C: 0.40 and 1.30 V solved alone; 0.898 V took 0.903 V's solution.
