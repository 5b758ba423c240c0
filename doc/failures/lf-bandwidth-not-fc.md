# lf: a filter sized for fc = 4.5 MHz misses the bandwidth row

What failed: sizing for a 4.5 MHz unity-gain frequency (zero at fc/4, pole
at 4 fc) gives a closed-loop -3 dB bandwidth of 6.9 MHz, above the 3 to 6 MHz
of the specification, section Rows, row 3, which the limits judge as the -3 dB
point of the reference-to-output phase transfer.

Cause: with 62 deg of margin the closed loop peaks and its -3 dB point lies at
1.54 fc.

Fix: athalf/loopmodel.py `size_for_bandwidth` (and `--f3db`) sizes for the
-3 dB bandwidth: 4.5 MHz needs fc = 2.93 MHz.
