# The package's closed loop placed its own start 30 mV low

What failed: the first `make spur-package` at 983f31f (tt, schematic) placed the package
supply's start on that deck's own dry runs (loopbench.place_start, as the loop bench places
its start): vctrl and C1 at 0.764 V against 0.794 V on the ideal supply, start_df_mhz
+10.95 against -2.51 MHz, plan_cycles 226 against 73 (push_mv -95.6, c1_start_mv +104.9).
That run was stopped (its closed loop would also have written too few vectors:
loop-closed-loop-vectors.md).

Cause: the start's readings take vctrl and C1 against the ideal ground (node 0), and behind
the package the macro's vss moves. In a rerun of that dry run's deck (11 ns, the reference
held back, v(vdd) and v(vss) written) C1 less vss stayed within 1 mV of its preset while C1
itself stood 105 mV up at the first feedback edge, vss swinging by about +-100 mV and vdd -
vss carrying 123 mV at 2.40 GHz and 86 mV at 4.8 GHz over 3 to 11 ns: the macro has no
decoupling of its own beyond its devices' and wires' capacitance, and the growing
oscillation's supply current rings the bond wires.

Fix: both closed loops of `make spur-package` start from one placement on the ideal supply
(athalf/spurpackage.py), so that the package is the only difference. What stays: the
package run's start is not where the loop equations would place it on that supply; it
settled at 200 reference cycles against 90 (doc/package_spur.md).
