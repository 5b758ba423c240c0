# Drawn corrector: nsdm gap between two neighbouring nfets (nsdm.1)

- Failed: KLayout nsdm.1 (nsdm spacing < 0.38 um) between XMnb and the tail XMt of
  dcc_comparator.
- Cause: the diffusions are 0.5 um apart (difftap.3 asks 0.27); each nfet's nsdm encloses
  its diffusion by 0.125 um, which leaves 0.25 um of gap, under the 0.38 um rule.
- Fix: one nsdm box bridging the two (the rule says to merge below 0.38 um).
