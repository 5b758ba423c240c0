* coil: pi model of the oscillator's differential spiral inductor (not a block:
* it is placed between outp and outn in the level above and in the oscillator
* bench). The coil has no corner: its values do not move with the kit's
* res/cap corners or with temperature.
*
* Topology (pi):
*
*   p ---- Ls (4 nH) ---- Rs (5.79 ohm) --------- n
*   |                                            |
*   Cp (50 fF)                                  Cn (50 fF)
*   |                                            |
*   Rp (100 ohm)                                Rn (100 ohm)
*   |                                            |
*   0 (substrate)                                0 (substrate)
*
* Ports: p, n   the two ends of the spiral (the tank nodes outp, outn).
* The substrate is the global node 0, which every deck ties to vss.
*
* Values and reasons:
* - Ls = 4 nH differential (2 nH a side). The oscillator's own capacitance
*   (the cross pairs, the varactors' least value, the bank's off state, the
*   loads and wires) is about 0.9 pF a node: with 2.5 nH the first cut ran at
*   3.9 to 4.3 GHz. 4 nH puts 2.12 to 2.72 GHz at 1.7 to 2.8 pF a node, and
*   raises the tank's parallel resistance (Q w L = 617 ohm differential at
*   2.40 GHz), so 1.8 mA of tail gives a 0.66 V single-ended swing.
* - Rs sets the coil's Q at 2.40 GHz to the specification's 10 (section
*   "Build order": "its coil a pi model with Q of 10 outside the blocks").
* - Cp, Cn: oxide capacitance of the spiral to the substrate, half at each
*   end (about 0.1 pF for a 4 nH top-metal spiral of some 300 um across);
*   Rp, Rn: the substrate's spreading resistance under it.
*
* Measured: Q = 10.0 at 2.40 GHz (imag(Z) / real(Z) of the coil alone, driven
* differentially by a 1 A ac current between p and n, `.ac lin 11 2.3G 2.5G`):
* Z = 6.17 + j61.7 ohm at 2.40 GHz (Q = 10.00).
.subckt coil p n
Ls p m 4n
Rs m n 5.79
Cp p sp 50f
Rp sp 0 100
Cn n sn 50f
Rn sn 0 100
.ends coil
