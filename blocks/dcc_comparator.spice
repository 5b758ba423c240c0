* dcc_comparator: restores the corrector pair's differential output to a rail-to-rail clock.
*
* Topology
*   NMOS pair XM1/XM2 with the PMOS mirror XM3 (diode, on d1)/XM4, tail XMt (200 uA mirrored
*   from ib through XMib, XMpb, XMnb): a differential-to-single-ended amplifier whose output
*   o1 swings from about 0.4 V to vdd at 2.4 GHz; then two inverters (XMi1, XMi2) square it.
*   out follows inp - inn (out high while inp is above inn).
*   Its duty distortion (the mirror pole delays o1's rise against its fall, and o1's swing
*   is not centred on the inverter's threshold) is measured, not removed here: the
*   comparator is inside the corrector loop, whose detector reads the driver's output, so
*   the loop takes it out; it costs part of the correction range (the raw duty of the chain
*   at 50 % input is about 37.5 % at tt, see netlists/dcc.spice).
*
* Ports (order of doc/blocks.md)
*   vdd      supply 1.8 V +-5 %; about 0.3 mA at tt (200 uA tail, 20 uA reference, inverters)
*   vss      ground
*   inp,inn  inputs from dcc_pair (outn, outp in netlists/dcc.spice): CM about 1.1 to 1.35 V,
*            swing up to about +-0.5 V differential
*   out      rail-to-rail output to dcc_driver
*   ib       reference current in: gate and drain of the pfet_01v8 diode XMib; the bias block
*            sinks 20 uA (ib_cmp)
*
* Sizes (doc/tables/*.md, typical corner, |VDS| 0.9 V)
*   XM1/XM2 nfet_01v8 W 10 L 0.15 at 100 uA at balance: 10 uA/um, between
*     doc/tables/gmid_nfet_01v8.md, ID/W, gm/ID 12, L 0.15: 15.7 and gm/ID 15: 7.1 uA/um, so
*     gm/ID about 13.5: about 1.35 mS each, enough to switch fully on +-0.2 V.
*   XM3/XM4 pfet_01v8 W 6 L 0.15 at 100 uA: 16.7 uA/um, between gmid_pfet_01v8.md, ID/W,
*     gm/ID 5, L 0.15: 22.5 and gm/ID 8: 8.31 uA/um (gm/ID about 6): a low-impedance mirror
*     node (1/gm about 1.7 kOhm with about 8 fF: a pole near 12 GHz).
*   XMt nfet_01v8 W 20 L 0.5 at 200 uA, XMnb W 2 L 0.5 at 20 uA: 10 uA/um, as in dcc_pair.
*   XMib/XMpb pfet_01v8 W 8 L 0.25 at 20 uA, as in dcc_pair.
*   XMi1 Wn 1.5 Wp 4, XMi2 Wn 3 Wp 8 (L 0.15): Wp/Wn about 2.7, between the Wp/Wn = 2 of
*     doc/tables/delay_inverter.md (tpLH 43.9 ps against tpHL 40.0 ps, Wn 1 um, 10 fF: the
*     PMOS side is slower) and equal rise and fall; XMi2 drives dcc_driver's 11 um first
*     stage (about 17 fF): a fan-out of about 2.
.subckt dcc_comparator vdd vss inp inn out ib
XMib ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMpb nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt t nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XM1 d1 inp t vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
XM2 o1 inn t vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87
XM4 o1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87
XMi1n o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMi1p o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMi2n out o2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMi2p out o2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
Ccw_ib ib vss 1.5f  ; about 15 um of metal 1 from the port to the diode
Ccw_nb nb vss 2f  ; about 20 um of metal 1 to the tail gate
Ccw_t t vss 3f  ; about 25 um of metal 1 joining the pair sources and the tail drain
Ccw_d1 d1 vss 3f  ; about 25 um of metal 1 joining the mirror gates and M1 drain
Ccw_o1 o1 vss 3f  ; about 25 um of metal 1 from M2/M4 to the first inverter
Ccw_o2 o2 vss 2f  ; about 15 um of metal 1 between the two inverters
.ends dcc_comparator
