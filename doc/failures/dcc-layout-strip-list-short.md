# Drawn corrector: every strip on one net (LVS, 4 nets where 6 were)

- Failed: LVS of dcc_driver: all sources, drains and two stages' gates extracted on `out`,
  "4 nets in the layout, 6 in the schematic".
- Cause: the mos primitive sorted strips into sources and drains with
  `(cond and s or d).append(...)`; with the source list still empty the expression gives
  the drain list, so strip 0 and then all of them became drains, and the drain m2 bars
  with their via1s tied the rails to the outputs.
- Fix: an explicit `s if cond else d`. The extracted netlist (build/signoff/NAME/netlists)
  showed it at once: every device had its drain and source on one net.
