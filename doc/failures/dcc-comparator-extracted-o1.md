# The drawn comparator's o1 load swallowed pulses at ss_hot

What failed: all four corrector cells extracted, dcc bench at ss_hot without mismatch:
corrected 24.7 / 25.8 / 66.3 % at 40 / 42.5 / 45 % input, per-cycle ripple 62.8 % (pulses
swallowed, a limit cycle); tt and ff_cold stayed within 50 +-1 %.
Cause: dcc_comparator's first stage (200 uA tail) was too slow for its extracted o1 load.
With the driver schematic, deleting o1's extracted wiring capacitors (4.7 fF) from the
netlist cured it; deleting d1's, t's, or any one part of o1's (to t, o2, rails) did not.
Fix: tail XMt W 20 -> 40 um (8 fingers of 5 um), 400 uA: at ss_hot 50.77 to 50.95 %,
settle 0.020 %, ripple 0.045 %, for 0.2 mA more; 300 uA left settle 0.177 % at 40 %.
