# dcc_detector: npc.2, nsdm.1 and psdm.1 between neighbours drawn by separate mos() calls

What failed: KLayout npc.2 (0.27 um) between the gate straps of XMnb/XMtail and of the pump
switches (0.25 um apart), and between the L 4 rows' dummy ties; nsdm.1 (0.38 um) between
XMswa and XMswb (0.4 um apart) and between the switches' nsdm and band B's n-tap; psdm.1
between the L 4 rows' psdm and the guard ring's (0.37 um).
Cause: mos() and tap() draw their own implant and npc boxes; neighbours closer than the
spacing rules need one merged box (the rules say "should be manually merged").
Fix: one npc box over facing straps (licon.4 keeps 0.16 um to the diffusion contacts), one
nsdm box over each small group of nfets, 0.12 um more between the switches and the n-well,
and the guard ring 0.05 um further out.
