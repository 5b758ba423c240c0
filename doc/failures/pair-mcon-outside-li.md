# dcc_pair: mcons cut outside li on shortened strips (KLayout ct.4)

What failed: KLayout 'ct.4 : mcon should covered by li', 12 errors at the top of the pfet
row's 4 um strips, after the strips' m1 and mcons were redrawn over part of the finger
(mos_split in the dcc_pair block).
Cause: the mcons were re-cut over the diffusion's height less 0.06, but mos() ends each
strip's li at its licons + 0.08 (li.5), which on a 4 um finger is below the diffusion edge
less 0.06.
Fix: mos_split clips the mcon range to the strip's li as drawn by mos(). Magic passed it
(it checks mcon over li through its own contact types).
