* dcc: the duty-cycle corrector chain (the specification, section Build order, "The
* corrector"; Investigation of High-Fidelity Clock Generation and Distribution for
* Microprocessor Applications, sections II.C, III.B and III.C).
*
*   inp/inn (tank) -> dcc_pair -> pp/pn -> dcc_comparator -> cmp -> dcc_driver -> clk_out
*                        ^ errp/errn                                              |
*                        +------------------- dcc_detector <----------------------+
*
* The detector reads the driver's own output, so the duty distortion of the pair, the
* comparator and the driver is inside the loop and removed; what the loop cannot remove is
* the detector's own offset (its phase generator's residual skew and its mismatch).
* The comparator takes inp = pn and inn = pp so that clk_out is high while inp is above inn
* (input duty and output duty in the same sense); with that, the detector's b -> errp,
* a -> errn connection makes the loop negative.
*
* Ports (order of doc/blocks.md)
*   vdd, vss  supply 1.8 V +-5 % and ground; the chain draws 3.9 mA at tt, 50 % input
*             (7.0 mW, driver into 200 fF included; 3.85 mA ss_hot, 4.11 mA ff_cold)
*   inp, inn  from the tank (vco outp/outn), DC-coupled
*   clk_out   rail-to-rail 2.4 GHz clock for a 200 fF load
*   ib_pair   20 uA sunk by bias (its port ib_dcc) from dcc_pair's diode
*   ib_cmp    20 uA sunk by bias from dcc_comparator's diode
*   ib_det    20 uA sunk by bias from dcc_detector's diode
*   en        CMOS level: low holds errp = errn (bypass, uncorrected), high corrects
*
* The wire loads below are the nets between the blocks; each block holds its own.
*
* Loop (numbers from dcc_detector's header): first-order loop in duty, detector gain
*   0.64 mV/ns of (a - b) per % of duty, pair's duty shift about 0.25 % per mV of
*   errp - errn, f_u about 25 MHz at tt (18 MHz ss_hot, about 50 MHz ff_cold); ripple pole
*   9.2 to 27.5 x f_u over seven corners on the schematic, 3.4 x at ss_hot drawn (dcc_detector's
*   header, python3 -m athalf.bench dccloop).
*
* Measured (schematic with wire loads; python3 -m athalf.bench dcc, one run per corner and
* sample, 40 to 55 s each on one core; bias block real; tank 0.66 V / 1.03 V at tt,
* 0.63 / 0.97 at ss_hot, 0.68 / 1.10 at ff_cold, single-ended peak / CM)
*   input duty sweep at tt, no mismatch (input measured / uncorrected / corrected, %):
*     35.0/0.0/49.21  37.5/0.0/49.25  40.0/0.0/49.30  42.5/0.0/49.36  45.0/26.4/49.41
*     47.5/32.2/49.47  50.0/36.8/49.54  52.5/41.2/49.60  55.0/45.7/49.67  57.5/50.7/49.74
*     60.0/56.5/49.82  62.5/64.9/49.89  65.0/100/49.97  67.5/100/50.04  70.0/100/50.11
*     (uncorrected 0 or 100: the comparator's output stays at a rail)
*   duty_error_pct (largest |corrected - 50| for input 40 to 60 %), range_low/high:
*     tt       0.70   35.0 to 70.0 %
*     ss_hot   0.72   35.0 to 70.0 %   (corrected 50.35 to 50.72 over 40 to 60 %)
*     ff_cold  0.85   37.5 to 70.0 %   (corrected 49.16 to 49.93 over 40 to 60 %)
*   with mismatch (the sign-off's six samples: signoff sim signoff/athalf.toml dcc --corner C
*   --samples 6 -j 3; the same draws as SIGNOFF_SEED=1..6 with python3 -m athalf.bench dcc):
*     tt       0.647 0.777 0.611 0.326 0.558 1.894
*     ss_hot   1.380 0.233 1.742 1.246 1.349 1.028
*     ff_cold  0.575 0.600 0.477 0.604 0.529 1.668
*   so row 6 (50 +-1 %) holds at the three corners without mismatch and fails in 7 of the
*   18 samples (worst 1.894 %, tt sample 6): row 6 is NOT met. Measured by turning off the
*   mismatch of all but one group of devices (detector alone, 50 % clock, tt, seeds 4 to 6):
*   the pump switches shift the detector's offset by up to 1.2 %, the phase generator by up
*   to 0.64 %, the loads (sources, cross-coupled pair, diodes) and mirrors by at most 0.19 %.
*   The switches turn near the top of their gate swing, where the edges are slow.
*   doc/failures/dcc-mismatch-attempt-2.md records the second attempt at row 6, its variants
*   and their figures; none did better at all three corners, so this chain is unchanged.
*   doc/failures/dcc-mismatch-attempt-3.md records the third, a chopped detector (chop at
*   clk / 16, blanked changeover): it cut the mismatch shift at tt to 0.13 to 0.47 % (open
*   loop) but gave 52.1 to 52.2 % at ss_hot without mismatch and a per-cycle duty ripple of
*   1.2 to 7 % at the chop rate, so it was not adopted and this chain is unchanged again.
*   settle_pct (change of the corrected duty between the last two 10-period windows)
*   0.001 to 0.004 %: the loop has settled. duty_ripple_pct (peak-to-peak of the per-cycle duty
*   over the last 10 periods, 40 to 60 % input): 0.009 / 0.020 / 0.031 % at tt / ss_hot /
*   ff_cold (0.007 to 0.051 % over the 18 mismatch samples), so the means above are not hiding
*   a cycle-to-cycle swing. Measured again with
*   `signoff sim signoff/athalf.toml dcc --corner C --samples 0` (no mismatch): the same
*   duty_error_pct 0.697 / 0.719 / 0.845 %, 3.91 / 3.85 / 4.11 mA, 62 to 67 s a corner with
*   three corners running at once.
*
* Drawn (the four cells extracted from layout/dcc.py; `signoff sim signoff/athalf_dcc.toml
*   dcc --corner C --samples 0`, inputs 40 to 60 %): after the comparator's tail went to
*   400 uA and the detector's XCd to 0.99 pF (doc/failures/dcc-drawn-loop-limit-cycle.md,
*   dcc-comparator-extracted-o1.md), corrected 49.56 to 49.98 % at tt, 50.77 to 50.95 % at
*   ss_hot, 49.28 to 49.96 % at ff_cold (duty_error_pct 0.441 / 0.952 / 0.721 %), the
*   chain drawing 4.52 / 4.32 / 4.80 mA. The figures above this paragraph are from the
*   schematics as they were before the layout (wire estimates, the 200 uA comparator, XCd
*   0.495 pF); the sign-off's own run gives the row's figures at every sample.
.subckt dcc vdd vss inp inn clk_out ib_pair ib_cmp ib_det en
Xpair vdd vss inp inn pp pn errp errn ib_pair dcc_pair
Xcmp vdd vss pn pp cmp ib_cmp dcc_comparator
Xdrv vdd vss cmp clk_out dcc_driver
Xdet vdd vss clk_out errp errn ib_det en dcc_detector
Ccw_pp pp vss 6f  ; about 50 um of metal 2 from dcc_pair outp to dcc_comparator inn, 0.12 fF/um
Ccw_pn pn vss 6f  ; as pp (dcc_pair outn to dcc_comparator inp)
Ccw_cmp cmp vss 4f  ; about 35 um of metal 1/2 from the comparator to the driver input
Ccw_clk_out clk_out vss 10f  ; about 80 um of metal 2 from the driver to the detector and the output pin
Ccw_errp errp vss 6f  ; about 50 um of metal 2 from the detector to the trim pair gate
Ccw_errn errn vss 6f  ; as errp
.ends dcc
