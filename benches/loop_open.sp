Athalf open loop for band choice: hold parks vctrl, the oscillator runs free
* The script athalf/loopbench.py puts the corner's models and the cells in
* front of this deck and appends .param lines (the last .param wins).

.param vdd=1.8
.param band=8 tstop=15n tmax=8p tankcm=1.0

vsupply vdd 0 {vdd}
vground vss 0 0
* No reference edges: the pump is held, the reference sits low.
vref refsrc 0 0
rref refsrc ref 50
vbias_en bias_ens 0 {vdd}
vhold    holds    0 {vdd}
vdcc_en  dcc_ens  0 0
vb0 b0s 0 {vdd*(band-2*floor(band/2))}
vb1 b1s 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2s 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3s 0 {vdd*floor(band/8)}
vt t0s 0 0
vt2 t2s 0 {vdd}
rbias_en bias_ens bias_en 1k
rhold    holds    hold    1k
rdcc_en  dcc_ens  dcc_en  1k
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
rb3 b3s b3 1k
rt0 t0s t0 1k
rt1 t0s t1 1k
rt2 t2s t2 1k

xdut vdd vss ref clk_out clk50 fb50 fb200 bias_en hold dcc_en b0 b1 b2 b3 t0 t1 t2 pok athalf
cf200 fb200 vss 5f
cload clk_out vss 200f
cl50 clk50 vss 5f
cf50 fb50 vss 5f

* Start-up kick: 0.08 pC into the tank node outp at 0.2 ns (about 30 mV),
* a small imbalance from which the oscillator grows.
ikick 0 xdut.outp pulse(0 1m 0.2n 10p 10p 80p 1)
* The script appends a .nodeset of every node, from an operating point found
* first (the whole macro's op does not converge cleanly from the default guess).
.option method=trap
.tran {tmax} {tstop} 0 {tmax}
* Only the vectors that the band search reads are kept.
.save v(xdut.outp) v(xdut.outn) v(xdut.vctrl) v(xdut.fb)

.control
run
wrdata open.dat v(xdut.outp) v(xdut.outn) v(xdut.vctrl) v(xdut.fb)
.endc
.end
