# Plots that did not name their runs: a phase-noise total off the table, Kvco's bands misnamed

- Seen: doc/phase_noise.png's total read about -110 dBc/Hz at 1 MHz, while the budget
  bench's pn_1m_dbc_hz in the clean-clone CI run at 9c8dffc (the datasheet's jitter
  table) was -108.8. The image was last committed at 949bc3f (2026-12-19, the day of
  doc/budget.md's table, -109.7 at tt), and its title named only its command.
- Cause: not the plot's sum. The plotted total was the same array as the one that
  pn_1m_dbc_hz is read from (budget.budget's sum over the five sources, on the same
  801-point grid), and at 1 MHz the two agree. The image came from another run: an older
  tree, and `python3 -m athalf.bench budget --plot` run outside signoff, which reads the
  schematics of blocks/*.spice, where every bench of signoff/athalf.toml simulates the
  drawn bias block and corrector extracted. The same tree (bbec765) run both ways:
  -109.31 dBc/Hz at 1 MHz on the schematics (`python3 -m athalf.bench budget`, jitter
  0.4902 ps), -108.81 on the extracted cells (`python3 -m athalf.bench budget --plot`,
  jitter 0.5071 ps; the CI run's table: -108.8 and 0.5072 ps). No label said which run
  the image was from, so the mismatch could not be seen from the image.
- Also seen: doc/kvco.png had its legend in the tt panel alone, but the bands plotted
  differ by corner (besides 0 and 15, the nearest band and its neighbours: 6 to 8 at tt,
  4 to 6 at ss_hot, 8 to 10 at ff_cold), so the ss_hot and ff_cold curves carried no names and the
  one legend read as theirs; doc/characterisation.md's duty sweep said "the bias block
  schematic", and athalf/characterise.py's cells put only the corrector's four cells
  extracted: its power and Kvco ran on the schematic bias after the bias was drawn.
- Fix: every plot's footer is one label from athalf/runlabel.py (the command, the tree's
  short commit with "+changes" when a tracked file is modified, the corner, the source:
  the cells the run read, or model, or budget estimate); a --plot run outside signoff
  takes the drawn cells' extractions (athalf/bench.py, plot_cells; the cells that
  signoff/athalf.toml gives a layout key), and so does the characterisation
  (athalf.ngspice.extracted_netlist_text); the phase-noise plot marks the printed
  pn_100k/1m/10m figures on its total (tests/test_budget.py: the plotted total at each
  offset is the printed figure); Kvco has a legend in every panel, the search's band
  tagged at each corner, read from the run's frequencies at 0.85 V (athalf/search.py).
