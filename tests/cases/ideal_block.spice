* A test input written for tests/test_blocks.py: a driver with every fault that
* the structure test must find (swapped ports, an ideal amplifier, an ideal
* capacitor that is no wire load, a MOSFET without junction areas, a device
* that is not the kit's).
.subckt dcc_driver vdd vss out in
XM1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM2 out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
E1 mid vss in vss 10
C1 out vss 1p
XD1 mid out my_delay
Ccw_out out vss 2f
.ends dcc_driver
