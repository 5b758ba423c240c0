* athalf model parameters: the corrector's detector (athalf/blockparams.py)
*
* Marks: HEADER models, NETLIST cells, VDD supply, CLK1..CLK3 the clocks (pulse sources
* of the two duties, 30 ps edges like the driver's, through 50 ohm), ITEST the test
* current, CGATE the trim pair's gate and wire load on each of errp and errn, TSTOP.
* Three detectors, each with its own bias block (ib_det; the other sinks draw from vdd),
* en low (errp = errn) until 0.5 ns, then high (through 1 kohm, a logic output): x1 at the first duty, x2 and x3 at the second; x3 also takes ITEST into errp
* and out of errn. The run is open loop: errp - errn ramps at a slope that the script fits.
* Time step at most 5 ps, 83 a clock period (athalf/blockparams.py gives its figures against 2 ps).
@HEADER@
@NETLIST@
.option method=trap
vdd vdd 0 @VDD@
vc1 c1s 0 @CLK1@
vc2 c2s 0 @CLK2@
vc3 c3s 0 @CLK3@
rc1 c1s clk1 50
rc2 c2s clk2 50
rc3 c3s clk3 50
xb1 vdd 0 vdd vdd vdd vdd vdd vdd ib1 bias
xb2 vdd 0 vdd vdd vdd vdd vdd vdd ib2 bias
xb3 vdd 0 vdd vdd vdd vdd vdd vdd ib3 bias
ven ens 0 pwl(0 0 0.5n 0 0.6n @VDD@)
ren ens en 1k
xd1 vdd 0 clk1 errp1 errn1 ib1 en dcc_detector
xd2 vdd 0 clk2 errp2 errn2 ib2 en dcc_detector
xd3 vdd 0 clk3 errp3 errn3 ib3 en dcc_detector
cg1p errp1 0 @CGATE@
cg1n errn1 0 @CGATE@
cg2p errp2 0 @CGATE@
cg2n errn2 0 @CGATE@
cg3p errp3 0 @CGATE@
cg3n errn3 0 @CGATE@
itp 0 errp3 dc @ITEST@
itn errn3 0 dc @ITEST@
.control
tran 2p @TSTOP@ 0 5p
wrdata dcc_det.dat v(errp1) v(errn1) v(errp2) v(errn2) v(errp3) v(errn3)
.endc
.end
