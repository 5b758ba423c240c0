* lock_sampler: the phase-lock flag, from the PFD's inputs and outputs
*
* Topology (30 MOSFETs and 2 resistors)
*   Two channels, then a NOR:
*     A: ref through an inverter (i1a), a res_high_po (XRa) and an inverter (i2a) gives ka,
*        ref delayed; ka's rising edge clocks a TSPC flip-flop (nine devices: p1a..n5a)
*        whose data is dn; its third stage holds qab = not dn as sampled.
*     B: the same from fb (i1b, XRb, i2b, kb), sampling up; qbb = not up as sampled.
*     pok = NOR(qab, qbb) = A and B.
*   With the tri-state PFD, dn is high from fb's edge (plus the PFD's delay to dn) until the
*   reset after the later edge, so A is high when fb's edge came no later than tau_lag
*   after ref's; B likewise when ref's came no later than tau_lead after fb's. pok high says:
*   at the last pair of edges, -tau_lead < t_fb - t_ref < tau_lag. Each flop samples once a
*   cycle: qab and qbb settle 0.16 to 0.37 ns after the later rising edge (dev run at tt,
*   ss_hot and ff_cold, offsets 0 and +-100 ps) and pok one NOR delay later; it holds until
*   the next pair, so mid-cycle (where fb200 falls, 2.5 ns on) it is settled.
*   The sampling instant must stay inside dn's (up's) high time: the later edge's PFD delay
*   plus its reset pulse (130 to 230 ps, blocks/pfd.spice), so a threshold plus the flop's
*   hold time stays below that pulse.
*   Why a resistor in each clock path: a clock path of inverters alone makes the threshold
*   the difference of two MOSFET delays (the path's, and the PFD's to dn with the flop's own
*   sampling offset), which scales with the corner: with two inverters of L 0.35 and no
*   resistor the thresholds were 75 to 85 ps at tt, 105 to 115 at ss_hot and 45 to 55 at
*   ff_cold (10 ps staircase, dev run; doc/failures/sampler-threshold-corner-spread.md). The poly resistor with the inverter's gate and its
*   own capacitance sets most of the delay and moves less with the corner (res_high_po +19
*   / -16 % at ss_hot / ff_cold, blocks/lf.spice) than the PFD's delay does; its share is
*   chosen so that the two nearly cancel (Sizes, below).
*   Dynamic flops: a flop's third stage holds qab on its capacitance while ka is low (2.5 ns
*   at 200 MHz); with fb stopped (no oscillation, the bias off) pok means nothing, and the
*   logic reads it only in its tracking state. A sample right at a threshold can leave qab
*   between the rails (the flop has no regeneration): pok then reads between the rails for
*   that cycle (seen at tt on the first sizing's staircase,
*   doc/failures/sampler-marginal-sample.md); the logic's two flops on fb200's falling
*   edge resolve it. At lock the offset sits 30 ps or more from either threshold.
*
* Ports
*   vdd, vss  supply 1.71 to 1.89 V.
*   ref, fb   the PFD's inputs (rail to rail, 200 MHz); each loads its net with one
*             inverter's gates, Wn 0.42 / Wp 0.42: 1.5 fF (doc/tables/delay_sampler.md,
*             second table). With Wn 0.84 / Wp 1.68 there (4.4 fF) the loop's lock offset at
*             tt moved from -13.5 to -21.9 ps (doc/failures/sampler-fb-load.md).
*   up, dn    the PFD's outputs: each loads its net with one flop's data gates, p1 1 um and
*             n1 0.42 um (about 2.3 fF): the PFD's rising edge to dn and up comes 3.5 to 5.0
*             ps later with the sampler on them (doc/tables/delay_sampler.md, first table).
*   pok       output, rail to rail: the NOR (PMOS 1.68 + 1.68 in series, NMOS 0.42 each)
*             drives the macro's wire and the logic's input (10 fF).
*
* Sizes (L 0.15 for every MOSFET; tables: doc/tables/delay_sampler.md, made by
* `python3 -m athalf.samplersize`, schematic)
*   Clock path: first inverter Wn 0.42 / Wp 0.42, res_high_po W 0.35 and L 28 um (A) or
*     29.5 um (B), second inverter Wn 0.84 / Wp 1.68. Only the first inverter's falling
*     output times a sample (ref rising, k1 falling, m falling, ka rising); its pfet only
*     brings k1 back up within the low half period, so both are minimum, for the least load
*     on ref and fb. The second inverter drives the flop's four clock gates (3.7 um, about
*     6 fF, and 1 fF of wire) with a sharp edge. The table's "less fb to dn" columns (the
*     path's delay less the PFD's fb to dn) read 25.5 / 18.1 / 26.2 ps at tt / ss_hot /
*     ff_cold for this path at L 28: they dip at ss_hot where the flop's own sampling
*     offset rises (the thresholds less those columns: about 39, 55 and 29 ps), so that the
*     thresholds spread 18 ps over the three corners. Two inverters of Wn 0.84 at L 30 made
*     that dip deeper (20.7 / 6.7 / 26.7 ps in the table as made at 3eb81e4, thresholds
*     55.5 to 67.5 ps, 3 ps staircase, dev run) but loaded ref and fb with 4.4 fF; with
*     Wn 0.42 / Wp 0.84 at both inverters the dip
*     is shallow and the thresholds came out 57.5 to 82.5 ps over the corners at L 34 (5 ps
*     staircase, dev run). B's resistor is 1.5 um longer because up carries more of the
*     pump's gates than dn (its rising edge 2.9 ps later at tt), which made tau_lead 5 to
*     10 ps below tau_lag with equal resistors.
*   One inverter instead of two, the flop then clocked on the falling edge (an n-first TSPC,
*     PMOS stacks in its evaluation): 26 MOSFETs, but with res_high_po L 55 the thresholds
*     spread 42.5 to 97.6 ps over the corners (5 ps staircase, dev run): not taken.
*   Flop: as div2_tspc's, smaller: p1, p2, p3, p4 1 um; n2, n3, n4, n5 0.84 um; n1 0.42 um
*     (it pulls s1 low against nothing once dn has turned p1 off; small to keep dn's load
*     low). Its nodes move once a cycle.
*   NOR: its output moves once per lock change; PMOS 1.68 um in series, NMOS 0.42.
*
* Thresholds (blockparams part "sampler": benches/lock_sampler.sp, the pfd with the real
* pump and this block, 50 ohm sources with 50 ps edges, fb's offset stepped by 3 ps from
* -150 to +150 ps, one cycle an offset, read to half a step; schematic; the staircase now
* leaves out |offset| under 30 ps and over 120 ps, and the clean-clone CI run at 4d721bd
* read the same thresholds at the three corners). tt, ss_hot and
* ff_cold: the model bench's block parameters at 74c4706 (`signoff sim CONFIG model --corner
* CORNER`, CONFIG a copy of signoff/athalf.toml with lock_sampler added to its cells), read
* from its sampler run; the
* loop bench at tt at 74c4706 printed the same (tau_lag_ps 64.5, tau_lead_ps 67.5):
*   corner                    tau_lag (ps)  tau_lead (ps)
*   tt       1.80 V   27 C       64.5          67.5
*   ss_hot   1.71 V  125 C       73.5          73.5
*   ff_cold  1.89 V  -40 C       55.5          55.5
*   ff_hot   1.89 V  125 C       42.0          40.5      (athalf.extracorners' corner, dev run)
*   ss_cold  1.71 V  -40 C       96.0         100.5      (athalf.extracorners' corner, dev run)
*   The specification's corners are tt, ss_hot and ff_cold: its temperature ends with the
*   process corner that is slowest (ss at 125 C) and fastest (ff at -40 C) for MOSFETs. The
*   thresholds here move with temperature against the process (the resistor's share of the
*   delay grows in the cold), so the crossed corners ff_hot and ss_cold are their ends:
*   40.5 to 100.5 ps. Against what they must hold: above the loop's static phase error
*   and its lock wander with margin: with this block the loop locks with fb 19.02 / 27.41 /
*   12.45 ps early at tt / ss_hot / ff_cold (static_phase_error_ps; lock_wander_ps 0.61 /
*   0.90 / 1.43; pok_ok 1 at each; the loop bench at 74c4706 at tt and at a3e6402, the same
*   circuit, at ss_hot and ff_cold), 48.5 / 46.1 / 43.0 ps inside tau_lead; before it (the
*   clean-clone CI run at b904053) 13.49 / 19.26 / 9.64 ps;
*   below the reset pulse (129 ps at ff_cold, the shortest) less the flop's
*   hold: at zero offset the flop's clock ka rises 144 / 220 / 105 ps before dn falls at tt
*   / ss_hot / ff_cold (dev run, offsets 0 and +-100 ps), and once ka is high a falling dn
*   no longer reaches s1 (p2 off, n1 off), so the hold is the few ps that ka takes to turn
*   p2 off.
*   Mismatch (athalf.corners.header with seeds 1 to 6, the kit's tt_mm, dev runs of
*   run_sampler on this block): tau_lag 58.5 to 76.5 ps, tau_lead 55.5 to 67.5 ps, against
*   64.5 / 67.5 without; six samples span about +-1.4 sigma, so sigma is some 5 ps a side.
*
* Wire loads: each internal net 0.5 fF (about 5 um of metal 1 inside a cell of about
* 15 x 10 um), the flops' clocks ka and kb 1 fF (four gates each, about 10 um); pok 1 fF for
* its stub inside the cell (its run to the logic is the macro's, 10 fF). The resistors'
* own capacitance is in the kit's model.
.subckt lock_sampler vdd vss ref fb up dn pok
* A: ref's delayed edge samples dn
* clock path: inverter, res_high_po, inverter (ka rises a delay after ref)
Xi1an k1a ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi1ap k1a ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRa k1a ma vss sky130_fd_pr__res_high_po w=0.35 l=28
Xi2an ka ma vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi2ap ka ma vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* TSPC flip-flop of dn clocked by ka: s1a = not dn while ka is low; s2a precharged
* while ka is low, not s1a with ka high; qab = not s2a with ka high, held while low
Xp1a xa dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2a s1a ka xa vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn1a s1a dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp3a s2a ka vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2a s2a s1a ya vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn3a ya ka vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xp4a qab s2a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn4a qab ka za vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn5a za s2a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* B: fb's delayed edge samples up
* clock path: inverter, res_high_po, inverter (kb rises a delay after fb)
Xi1bn k1b fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi1bp k1b fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRb k1b mb vss sky130_fd_pr__res_high_po w=0.35 l=29.5
Xi2bn kb mb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi2bp kb mb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* TSPC flip-flop of up clocked by kb: s1b = not up while kb is low; s2b precharged
* while kb is low, not s1b with kb high; qbb = not s2b with kb high, held while low
Xp1b xb up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2b s1b kb xb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn1b s1b up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp3b s2b kb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2b s2b s1b yb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn3b yb kb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xp4b qbb s2b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn4b qbb kb zb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn5b zb s2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pok = A and B = NOR(qab, qbb)
Xnop1 nr qab vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xnop2 pok qbb nr vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xnon1 pok qab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnon2 pok qbb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire loads (estimates, see the header)
Ccw_k1a k1a vss 0.5f
Ccw_ma ma vss 0.5f
Ccw_ka ka vss 1f
Ccw_xa xa vss 0.5f
Ccw_s1a s1a vss 0.5f
Ccw_s2a s2a vss 0.5f
Ccw_ya ya vss 0.5f
Ccw_qab qab vss 0.5f
Ccw_za za vss 0.5f
Ccw_k1b k1b vss 0.5f
Ccw_mb mb vss 0.5f
Ccw_kb kb vss 1f
Ccw_xb xb vss 0.5f
Ccw_s1b s1b vss 0.5f
Ccw_s2b s2b vss 0.5f
Ccw_yb yb vss 0.5f
Ccw_qbb qbb vss 0.5f
Ccw_zb zb vss 0.5f
Ccw_nr nr vss 0.5f
Ccw_pok pok vss 1f
.ends lock_sampler
