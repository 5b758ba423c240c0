# cp: the dummy-node buffer could not hold dum while one pulse ran

What failed: with 20 uA tails, the unity-gain buffer let dum fall to 0.02 V
with up held on (the NMOS sink's whole current then flows from dum), so the
switches no longer saw vctrl on both sides.

Cause: a single-stage OTA sources or sinks at most its tail currents.

Fix: 150 uA tails (the pump's largest trim current is 137.5 uA); with up or
dn held on dum now tracks vctrl within 0.12 V, and within 22 mV when idle.
