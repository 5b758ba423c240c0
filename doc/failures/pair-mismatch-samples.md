# dcc_pair: corrector-bench samples are not comparable between schematic and extraction

What was seen: with the extracted pair, signoff sim signoff/athalf.toml dcc --corner tt gave
dcc.duty_error_pct 1.018 to 2.790 % over the 6 samples (all over 1 %), against 0.317 to
1.866 % (1 over) with the schematics: it looked like a layout fault.
Cause: the mismatch values a seed draws depend on the netlist's instances; the extraction has
one instance per finger (32 in dcc_pair, 13 in the schematic), so every block draws others.
The schematics with 19 inert devices added to dcc_pair gave 1.177 / 0.385 / 1.739 % for
samples 1 / 3 / 4 (0.649 / 0.612 / 0.317 % without). The wiring is not the cause: the
extraction without its capacitors gave 1.621 / 2.749 / 1.843 % for samples 2-4 (1.611 /
2.790 / 1.826 % with them); without mismatch the extraction gives 0.638 % against 0.705 %
(tt), 0.733 / 0.719 % (ss_hot), 0.758 / 0.856 % (ff_cold).
Use: judge a drawing's wiring on the same netlist with and without its capacitors, and the
row's mismatch with 30 or more seeds (Tool notes for Athalf, section ngspice 45).
