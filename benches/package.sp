Athalf package model: bond wires on vdd and vss between the ideal supply and the macro's pins
* Not a deck of its own: athalf/spurpackage.py puts these lines in place of the ideal
* supply of benches/loop.sp (its two lines `vsupply vdd 0 {vdd}` and `vground vss 0 0`),
* so that the macro's pins vdd and vss sit behind the package. Nothing is added on the
* chip: the macro's own capacitance between vdd and vss (its devices, its wires' estimate)
* is all the decoupling that it has.
*
* Each rail: NWIRE bond wires in parallel, each LWIRE and RWIRE from the ideal supply
* (the board's decoupling) to the pad, adjacent wires coupled by KWIRE. The rail's
* inductance is LWIRE (1 + KWIRE) / NWIRE (two wires side by side carry the same current
* the same way: their mutual inductance adds to each one's own), its resistance RWIRE / NWIRE.
*   lwire 3 nH: a 25 um gold wire of about 2 mm (about 1 nH a mm, 2 nH) and the package's
*         trace and pin or ball to the board (about 1 nH)
*   rwire 0.3 ohm: the wire (about 0.1 ohm for 2 mm of 25 um gold), the trace, the package pin and
*         their contacts
*   nwire 2: two wires on each rail (the macro draws about 8 mA: one wire carries it; the
*         second halves the inductance that a 2.40 GHz block sees)
*   kwire 0.3: two wires about a pad pitch apart over 2 mm
.param lwire=3n rwire=0.3 nwire=2 kwire=0.3
vsupply vdd_board 0 {vdd}
vground vss_board 0 0
lpkg_vdd vdd_board vdd_wire {lwire*(1+kwire)/nwire}
rpkg_vdd vdd_wire vdd {rwire/nwire}
lpkg_vss vss_board vss_wire {lwire*(1+kwire)/nwire}
rpkg_vss vss_wire vss {rwire/nwire}
.save v(vdd) v(vss)
