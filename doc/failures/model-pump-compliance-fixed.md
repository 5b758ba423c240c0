# The model's pump compliance was a fixed 0.15 V, not a measurement

## What failed

The model's pump (models/athalf_model.spice, Bpump) faded its up current within 0.15 V of
vdd and its dn current within 0.15 V of ground (m_vsat = 0.15), a number written in, not
measured at the corner.

## Measured

benches/model_park.sp now takes operating points of vctrl from 0 to vdd (trim code 4,
the real bias, one pump with up held on and one with dn held on) and
athalf/blockparams.py (compliance) reads where each current has fallen 10 % below its
value at 0.85 V. `signoff sim signoff/athalf.toml model --corner tt`: icp_up_max_v
1.550 V (vdd - 0.25 V, not vdd - 0.15 V) and icp_dn_min_v 0.056 V (nearer ground than
0.15 V); `--corner ss_hot` (vdd 1.71 V): 1.418 V (vdd - 0.29 V) and 0.094 V;
`--corner ff_cold` (vdd 1.89 V): 1.655 V (vdd - 0.235 V) and 0.038 V. On a
5 mV dc sweep at tt (a one-off run) the same points gave 1.5502 and
0.0545 V; the dn current falls steeply there (96 uA at 0.10 V, 35 uA at 0.02 V), the up
current smoothly (86 uA at 1.55 V, 49 uA at 1.70 V).

The same sweep shows a second edge that the model does not take: the dn current falls
from 93 uA at 1.30 V to 11 uA at 1.40 V (icp_dn_max_v 1.353 V at tt), just above the
0.40 to 1.30 V output range that blocks/cp.spice states for its buffer's input (ss_hot:
1.324 V, ff_cold 1.404 V). A loop
driven above about 1.35 V could not pull vctrl down again with dn. It is printed by the
model bench; the pump block is not changed here.

## Cost

Every operating point of this deck needs gmin stepping (also those of the trim codes
before): a dc sweep of 361 points took 590 s, 109 points 178 s (machine loaded). The
committed 53 points (10 mV near ground, 25 mV near vdd) moved the edges by at most 1 mV
against the 5 mV sweep; the park part took 101 s at tt, 51 s at ss_hot and 172 s at
ff_cold with them (blocks_park_wall_s, machine shared), against 6 s without the
compliance. A slow transient ramp of vctrl was cheaper but put the dn edge
at 0.082 to 0.113 V (its replica loop lags), so it is not used.

## Fix

The model's pump fades at the two measured points (m_vupmax, m_vdnmin; 90 % there, a
tanh of width m_vfade = 20 mV), and the model bench prints both.

Since then the dn current also fades at its edge towards vdd (icp_dn_max_v), and each
edge over its own width fitted at the corner in place of m_vfade
(doc/failures/model-pump-dn-high-edge.md).
