* lf: second-order passive loop filter (type-II, third-order loop)
*
* Topology
*   vctrl --XR (res_high_po)-- mid --XC1 (cap_mim_m3_1)-- vss, and XC2
*   (cap_mim_m3_1) from vctrl to vss: R in series with C1, in parallel with C2.
*
* Ports
*   vctrl  the pump's output and the oscillator's varactor node, 0.40 to
*          1.30 V; no DC current.
*   vss    ground: C1's and C2's bottom plates, R's substrate terminal.
*
* Equations (athalf/loopmodel.py; the specification, section Build order, the
* zero at a quarter and the second pole at four times the unity-gain frequency)
*   L(s) = Icp/(2 pi) Z(s) 2 pi Kvco/(s N),  Z = (1 + s R C1)/(s Ct (1 + s R C1 C2/Ct))
*   Ct = C1 + C2 = 4 Icp Kvco/(N wc^2)  (|1 + j4|/|1 + j/4| = 4),
*   C2 = Ct/16,  C1 = 15 Ct/16,  R = 4/(wc C1),  PM = atan 4 - atan 1/4 = 61.9 deg.
*   The specification's row 3 judges the closed loop's -3 dB bandwidth (3 to
*   6 MHz), which for these ratios is 1.54 fc: aiming the bandwidth at
*   4.5 MHz sets fc = 2.93 MHz (an fc of 4.5 MHz would put the bandwidth at
*   6.9 MHz, outside the row).
*   python3 -m athalf.loopmodel --icp 113e-6 --kvco 184e6 --n 12 --f3db 4.5e6
*   gives R = 11.34 kohm, C1 = 19.16 pF, C2 = 1.278 pF, fc 2.93 MHz, pm 61.9.
*
* Inputs, measured
*   Icp = 113 uA: the slope of the PFD and pump's charge per cycle against
*     phase offset within +-10 ps, the gain that the locked loop sees
*     (python3 -m athalf.pumpbench, tt; the pump's DC current is 95.5 uA and
*     the slope over +-200 ps 99 uA; see blocks/pfd.spice and blocks/cp.spice).
*   Kvco = 184 MHz/V: blocks/vco.spice's header, measured at tt, vctrl 0.85 V
*     (150 MHz/V was the placeholder until that measurement).
*   N = 12.
*   C2 is the whole capacitance on vctrl, so the drawn XC2 is what is left
*   after the loads already there, at tt and vctrl 0.85 V:
*     oscillator varactors 0.716 pF: two cap_var_lvt W 3 L 0.25 vm 80, small-
*       signal C from .ac against gate-to-well voltage, averaged over the
*       tank's swing (0.66 V peak about its 1.03 V common mode, from the vco
*       header); 0.49 pF at vctrl 1.30 V, 0.92 pF at 0.40 V, so the second
*       pole moves with vctrl (pm 58.5 to 64.4 deg over the corners, below);
*     pump output 0.184 pF (.ac of blocks/cp.spice, idle, 3 MHz);
*     wires 0.02 pF (the vco's and this block's vctrl loads);
*     drawn XC2 = 1.278 - 0.716 - 0.184 - 0.020 = 0.358 pF.
*
* Drawn sizes and the kit's values (ngspice .op / .ac of the kit's models at
* 0.85 V; res/cap corner as in athalf/corners.py)
*   part  drawn                     formula (kit)                           tt        ss_hot (res/cap high, 125 C)  ff_cold (low, -40 C)
*   XR    res_high_po w 1 l 33.75   rsh (l + 0.247)/weff + 345.8/(weff+0.156)  11.34 k   13.53 k (+19 %)               9.51 k (-16 %)
*         rsh = 325 ohm/sq nominal, 370 high, 277 low, plus its temperature coefficients; 2 head contacts about 280 ohm at tt
*   XC1   cap_mim_m3_1 97.74 x 97.74  ca (w + dw)(l + dw)                     19.16 pF  21.41 pF (+11.7 %)            17.02 pF (-11.2 %)
*         ca = 2.00 fF/um2, dw = 0.15 um nominal; 2.23 / 0.245 high; 1.78 / 0.055 low
*   XC2   cap_mim_m3_1 13.2 x 13.2   as XC1                                   0.356 pF  0.403 pF                      0.313 pF
*   XR is 34 squares of 1 um poly: its thermal noise and its 1.2 % (w = 1 um)
*   width error are not yet in the jitter budget.
*
* Loop at each corner (athalf/loopmodel.py with the corner's measured figures:
* gain near zero from pumpbench with a 20 uA bench bias, the vco header's
* kvco, the kit values above, C2 total = drawn + varactors + pump + wires)
*   corner   Icp eff  kvco     R        C1        C2 total  fc        pm       f3db
*   tt       114 uA   184 M/V  11.34 k  19.16 pF  1.28 pF   2.96 MHz  61.9 deg 4.55 MHz
*   ss_hot    95 uA   138 M/V  13.53 k  21.41 pF  1.16 pF   2.24 MHz  64.4 deg 3.32 MHz
*   ff_cold  138 uA   211 M/V   9.51 k  17.02 pF  1.42 pF   3.40 MHz  59.0 deg 5.35 MHz
*   The pump's current is V_ref / R_ref of its own reference (blocks/cp.spice),
*   R_ref of XR's kind and width, so Icp R holds within 2 % of tt's at these
*   corners and within 5 % over -40 to 125 C (the model bench's figures, the
*   pump's header): the bandwidth then follows Kvco alone
*   (the vco header's 138 to 211 MHz/V here; the model bench's Kvco at the
*   cold start's operating point is what row 3 judges, with the real bias).
*
* Tank-rate ripple on vctrl, and the oscillator's tuning-line resistor
*   The varactors pump charge into their n-well node at twice the tank's
*   rate. With the n-wells straight on vctrl, C2 (1.28 pF, 0.72 pF of it the
*   varactors' own) took it all: vctrl carried 180.0 / 137.7 / 208.9 mV peak
*   to peak over the last 20 reference cycles of the closed loop (tt /
*   ss_hot / ff_cold, the loop bench as it was, signoff sim ... loop), its
*   2f component 97 mV peak (open-loop hold run at tt, code 7).
*   Two ways were weighed. (1) A higher pump current: C2 = Ct/16 and Ct
*   scale with Icp, so a ripple four times smaller needs C2 four times
*   larger, an Icp of about 450 to 560 uA (C1 about 80 pF, R about 2.8 kohm),
*   and with it a pump redesigned for four times its current (sources, the
*   buffer a1 that must carry a whole Icp, the hold's drive of a C1 four
*   times larger); not done. (2) A pole far above fc: the n-wells reach
*   vctrl through XRT, 2.5 kohm of res_high_po inside blocks/vco.spice (node
*   vtune), so that the pump's node (this C2's drawn 0.36 pF, the pump's
*   0.18 pF, wires) sees the varactors' charge only through XRT. Done: in
*   the open-loop hold run at tt the 2f component on vctrl fell from 97 to
*   5.3 mV (18 times), while vtune carries 175 mV of it. In the closed loop
*   (loop bench, last 20 reference cycles) vctrl carries 14.05 / 13.85 /
*   18.17 mV peak to peak at tt / ss_hot / ff_cold (12.8 / 9.9 / 11.5 times
*   less than before) and vtune 316 / 282 / 323 mV. The filter itself is
*   unchanged: the same R, C1, C2.
*   The loop with XRT (its own pole about 1/(2 pi XRT Cvar) = 88 MHz on the
*   varactors' path, and XRT with Cvar in series with the pump node's C at
*   about 200 MHz), from the measured gains and kit values of the table
*   below, Cvar 0.72 pF (0.85 V):
*     corner   XRT      fc        pm (without XRT)   f3db
*     tt       2.52 k   2.92 MHz  60.1 deg (61.9)    4.61 MHz
*     ss_hot   3.00 k   2.64 MHz  62.5 deg (64.4)    4.11 MHz
*     ff_cold  2.12 k   2.86 MHz  56.9 deg (58.4)    4.53 MHz
*   (Cvar 0.49 pF at vctrl 1.30 V / 0.92 pF at 0.40 V: pm 59.3 / 54.9 deg at
*   ff_cold, 62.9 / 57.8 at tt; ff_cold locks at 0.92 V, where Cvar is near
*   its 0.85 V value.) These come from the loop equations with the
*   tuning line's RC added, L = Icp Kvco Zt(s)/(s N), Zt = Vtune/Icp =
*   1/(Yp (1 + s XRT Cvar)), Yp = s C2p + 1/(R + 1/(s C1)) + s Cvar/(1 + s
*   XRT Cvar), C2p = C2 - Cvar (here from a one-off script; the model bench,
*   athalf/modelbench.py open_loop, evaluates the same equations with the
*   parameters it measures at each corner, and its figures are the ones that
*   row 3 judges).
*   Kvco in the loop's own condition (the oscillator bench with the real lf,
*   an idle cp and XRT) is 179.9 / 128.7 / 218.7 MHz/V at tt / ss_hot /
*   ff_cold, against the 183.5 / 138.1 / 211.2 MHz/V of the bench as it was
*   (-2.0 / -6.8 / +3.6 %). The filter is sized at tt, where Kvco moved by
*   2 %, under the 5 % that would call for re-sizing it; the ss_hot move
*   (mostly XRT's) is left to the model bench, which measures the loop with
*   it at that corner (bandwidth and phase margin within row 3 there).
*
* Wire loads (estimates): vctrl 10 fF, about 100 um of metal from the pump to
* the two capacitors and the resistor at 0.1 fF/um; mid 10 fF, the run from
* the resistor's far end to C1's top plate and along it.
.subckt lf vctrl vss
XR vctrl mid vss sky130_fd_pr__res_high_po w=1 l=33.75
XC1 mid vss sky130_fd_pr__cap_mim_m3_1 w=97.74 l=97.74
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2
Ccw_vctrl vctrl vss 10f
Ccw_mid mid vss 10f
.ends lf
