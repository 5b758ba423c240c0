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
*   tt       113 uA   184 M/V  11.34 k  19.16 pF  1.28 pF   2.93 MHz  61.9 deg 4.51 MHz
*   ss_hot   114 uA   138 M/V  13.53 k  21.41 pF  1.16 pF   2.65 MHz  64.4 deg 3.99 MHz
*   ff_cold  113 uA   211 M/V   9.51 k  17.02 pF  1.42 pF   2.87 MHz  58.5 deg 4.45 MHz
*   With the pump's DC current in place of the gain near zero the bandwidths
*   are 3.83 / 3.40 / 3.78 MHz. The pump current follows the bias current
*   (+-30 % over the corners, doc/blocks.md): the bandwidths above hold only
*   for 20 uA at ib; the model, with the real bias, is what row 3 judges.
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
