Athalf power by block: the macro parked, each block's vdd through its own 0 V sense source
* athalf/characterise.py fills in the markers: HEADER the corner's models, CELLS the
* cells, the coil and the sensed copies of the levels above (athalf_sensed, made by text
* from netlists/athalf.spice, fbdiv.spice and dcc.spice, so that they can't drift from
* the product), VDD the supply, BAND the band code, SENSES one 0 V source from vdd to each
* block's own supply node and the instance of athalf_sensed, SAVE the vectors kept,
* START the .nodeset lines of the operating point, CONTROL the commands (an operating point for the start; athalf/characterise.py runs
* the transient itself, in segments of reference cycles).
* The sense sources are the bench's measurement: the product netlist
* netlists/athalf.spice is not changed.
@HEADER@
@CELLS@
.param vdd=@VDD@
.param band=@BAND@ trim=4 tref=5n tdel=0.7n tedge=50p

* Supply, ideal at the bench: its current is the sum of the sense sources' currents.
vsupply vdd 0 {vdd}
vground vss 0 0

* The reference: 200 MHz, 50 ps edges, through a 50 ohm source impedance (as the loop
* bench's, benches/loop.sp).
vref refsrc 0 pulse(0 {vdd} {tdel} {tedge} {tedge} {tref/2-tedge} {tref})
rref refsrc ref 50

* Parked: hold high (the pump stopped, vctrl held at the park voltage by the pump's park
* buffer), the corrector enabled, the band code and the default trim code 100, each level
* through 1 kohm (the logic's output resistance).
vbias_en bias_ens 0 {vdd}
vhold    holds    0 {vdd}
vdcc_en  dcc_ens  0 {vdd}
vb0 b0s 0 {vdd*(band-2*floor(band/2))}
vb1 b1s 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2s 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3s 0 {vdd*floor(band/8)}
vt0 t0s 0 {vdd*(trim-2*floor(trim/2))}
vt1 t1s 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt2 t2s 0 {vdd*floor(trim/4)}
rbias_en bias_ens bias_en 1k
rhold    holds    hold    1k
rdcc_en  dcc_ens  dcc_en  1k
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
rb3 b3s b3 1k
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k

@SENSES@

* The operating point of a first run of this deck, as .nodeset lines (START), for the transient.
@START@

* The user's loads: 200 fF on the clock, a logic input on each 50 MHz clock and on fb200.
cload clk_out vss 200f
cl50 clk50 vss 5f
cf50 fb50 vss 5f
cf200 fb200 vss 5f

* Start-up kick: 1 pC into outp and out of outn at 0.2 ns (10 mA for 0.1 ns), as the
* oscillator bench's: the tank starts near its settled swing.
ikickp 0 xdut.outp pulse(0 10m 0.2n 10p 10p 80p 1)
ikickn xdut.outn 0 pulse(0 10m 0.2n 10p 10p 80p 1)
.option method=trap
.tran 8.33p 1u 0 8.33p
.save @SAVE@

.control
@CONTROL@
.endc
.end
