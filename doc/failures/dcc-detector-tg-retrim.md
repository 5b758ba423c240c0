# dcc_detector: the transmission gate re-trimmed for the drawn phase generator

What failed: with the schematic's XMtgn/XMtgp 0.92/1.84 um the drawn detector corrected to
48.66 % at 50 % input at tt (duty_error_pct 1.516, no mismatch), against 49.53 % (0.705) on
the schematic with its wire estimates.
Cause: the drawn x, xa and xb carry 6 to 9 fF of wiring (the estimates were 1 to 2 fF); the
passive path (x -> gate -> xa) slows more under that load than the inverter path (x -> xb).
Fix: XMtgn/XMtgp widened (W only, schematic and layout together), swept at tt then at the
corners (signoff sim signoff/athalf.toml dcc --corner C --samples 0): 1.0 -> 1.015 at tt;
1.06 -> 0.624 / 0.848 / 1.078 (tt / ss_hot / ff_cold); 1.1 -> 0.379 / 1.029 / 0.904;
1.08/2.16 kept: 0.502 / 0.938 / 0.991 (schematic before: 0.705 / 0.719 / 0.856).
Still open: the drawn corner spread (ss_hot minus ff_cold at 50 % input) is 1.57 % against
1.03 % on the schematic; shorter x/xa/xb wiring would narrow it.
