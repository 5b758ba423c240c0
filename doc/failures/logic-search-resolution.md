# Band search: too coarse to find the nearest band, and blind to a bank out of reach

**What did not work.** The first band search counted fb50 (the feedback divided by 48 from
the oscillator) over 64 clk50 cycles and kept the highest code whose count reached 64. In the
model bench's cold start at ss_hot it ended in band 6, 2.3696 GHz at the park voltage, where
band 5 was nearer 2.40 GHz. With the oscillator table shifted so that no band reaches
2.40 GHz inside the pump's 0.40 to 1.30 V range, band 15 was accepted (count 66, inside
64 +- K_CAL = 2) and cal_fail never rose. Two nearly equidistant bands were chosen by the
phase at which the window started.

**Cause.** One count of fb50 in 64 is 1.56 % of frequency, more than the 1.2 to 1.3 % band
step near 2.40 GHz: the count could not tell a band from its neighbour, and the rule (the
highest code at or above 2.40 GHz) ends on the band just above 2.40 GHz however far the one
below is. Its tolerance of 2 counts (3.1 %, 4.7 % with the count's own error) was wider
than the varactor's reach from the park voltage at the weakest corner, so a band that the
loop cannot pull to 2.40 GHz passed.

**Fix.** The search counts fb200, the feedback's 200 MHz copy (div3_cmos's second output,
now a port of fbdiv and of the macro), with a 10-bit Gray counter in its own domain: 256
counts at 2.40 GHz in the same 64-cycle window, 0.39 % a count. After the successive
approximation, the nearer of the code found and the code above it is taken (the code above
was the last trial that failed, so no window is added), and calibration succeeds only
within K_CAL = 2 counts of 256 (a band within 1.17 % of 2.40 GHz), chosen from each corner's
band table: it accepts the nearest band at steps of up to 1.56 % (2.40 GHz's are 1.08 to
1.46 %), and leaves 0.33 % to the weakest reach of a band next to 2.40 GHz (ss_hot, +1.50 %
up to 1.30 V), where K_CAL = 3 (1.56 %) would have accepted a band the loop cannot pull in
(rtl/athalf_ctrl.sv header). athalf/search.py holds the same rule for the benches;
tests/test_search.py runs the RTL's search in Icarus against it, and the logic bench gained
the cases midway (2.40 GHz between two bands) and cal_fail_reach (band 15 just out of reach).
