# The bank's doubled-MSB fault no longer caught

## What failed

In the clean-clone CI run at 958135c the fault vco_bank_msb_double (the bank's most
significant bit drawn with twice its units) was not caught: under it the oscillator bench
stopped itself at ss_hot with "vctrl sat 11.2 mV from its aim in the window" (its check
allows 10 mV), so row band_overlap had no value at that corner and signoff counted no catch.
The same fault was caught before the bench was made cheaper.

## Cause

The cheaper oscillator bench holds the varactors' node through 1 kohm only until 7 ns and
reads a 7.5 to 12.5 ns window at the loop's 8.33 ps step (doc/failures/vco-bench-vtune-hold-release.md).
With the doubled bit the tank's capacitance and swing differ, and at ss_hot the start-up's
charge on the varactors is not yet taken away when the window opens.

## Fix

Not made in that stop: the fault is a listed miss in signoff/pending. The hold (or the
window's start) is to be set from the slowest point, with the fault, at ss_hot, and the
fault judged again; the bench's own 10 mV check stays as it is.

Made later: the bench starts the tank with a differential 1 pC kick and lets its holds go
over 1 ns from 3.5 ns, window 5 to 10 ns; under the fault at ss_hot vctrl then sits 2.9 mV
from its aim and least_overlap_mhz reads -188.55 (doc/failures/vco-bench-fault-slow-start.md).
