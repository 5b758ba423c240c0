# Drawn corrector: facing gate straps' npc (npc.2)

- Failed: KLayout npc.2 (npc spacing < 0.27 um) in dcc_driver, 3 to 4 markers in the channel.
- Cause: each gate strap draws npc 0.1 um around its poly contacts (licon.13); the nfet's
  strap (top) and the pfet's strap (bottom) face each other across a 1.24 um channel, and
  their npc boxes came 0.2 um apart; the comparator's straps of neighbouring devices too.
- Fix: one npc box over both straps of a stage (dcc_driver), one npc band over every strap
  in the channel (dcc_comparator), and one over the pair's two input straps. npc over bare
  poly is allowed; it keeps 0.21 um from the diffusion contacts (licon.4 asks 0.09).
