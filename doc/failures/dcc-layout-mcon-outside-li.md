# Drawn corrector: mcon past the end of a source/drain li strip (ct.4)

- Failed: KLayout ct.4 (mcon not covered by li), 12 markers at the ends of the 4 um fingers.
- Cause: the mos primitive filled each strip with mcons over the diffusion's height less
  the m1 enclosure, while the li strip only reaches 0.08 um past the outer licons, which
  are centred and can sit up to one pitch inside the diffusion's ends.
- Fix: the mcon field is the intersection of the li strip and the diffusion less 0.06 um;
  the m1 strip still spans the diffusion's height (m1.6 on a 0.42 um finger).
