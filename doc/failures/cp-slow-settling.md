# cp: the pump's current had not settled by the end of the reset pulse

What failed: with 130 ps overlapping pulses the PFD+CP charge per cycle rose
1.6 times faster than Icp x offset near zero offset (160 against 96 uA), a
gain that would have pushed the locked loop's bandwidth up by half.

Cause: at each pulse the dummy switch's channel charge and (on the NMOS side,
where the NAND turning the dummy off was faster than the NOR turning the
output on) a break-before-make gap pulled ns 0.2 V low; ns recovered through
the output switch over about 100 ps, drawing current from vctrl that was
still flowing when the pulses ended. Wider switches (10 and 4 um) injected
more charge and made it worse.

Fix: switch drivers skewed for make-before-break on both sides, switches
4 um (PMOS) and 2 um (NMOS), and a longer reset pulse
(doc/failures/pfd-short-reset.md): gain near zero 113 uA against a DC current
of 95.5 uA and 99 uA over +-200 ps. The remaining 1.14 ratio is in the loop
filter's sizing (blocks/lf.spice uses the gain near zero).
