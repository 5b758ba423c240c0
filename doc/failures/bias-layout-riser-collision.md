# Bias block drawn: channel risers of the two bands on one x

- Failed: layout/dcc.py's own check in bias() (every pair of m2 risers of different nets at
  least 0.40 um apart in x where their y ranges, with their via pads, come within 0.47 um)
  refused the first placement before any DRC run: enb and en at x 8.255, ng and enb at
  x 8.695, enb and en at x 9.585.
- Cause: the pfet band started at the same x as the nfet band, and both put their small
  devices' gate risers on the rail strip and their signal risers on the other strip, so
  the first pfets' risers fell on the x of the first nfets' risers; an nfet riser going up
  to track k and a pfet riser coming down to track k+1 end 0.13 um apart at the same x
  (m2.2 asks 0.14).
- Fix: the pfet band starts over the core (x of xm2's first diffusion), where the nfet
  band's only risers are xm1's drain (n1) and xm2's p1; the check stays in the script and
  raises on any new collision.
