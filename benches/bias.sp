Athalf bias bench: start-up on a supply ramp, currents, output resistance, shutdown, enable
* A development bench of blocks/bias.spice, run by `python3 -m athalf.biasbench [corner]`,
* which puts the corner's models (parameter vdd with them) and blocks/bias.spice after this
* title line and reads bias.dat. Four copies of the block share one supply source, each on its
* own 0 V meter at its vdd pin, so that each one's own supply current is measured:
*   x1: en tied to its vdd, loads on every port; the supply ramps 0 to vdd in 1 us (start-up)
*   x2: every port held at 0.6 V, then at 1.2 V from 4 us (output resistance of one copy)
*   x3: en at 0 V, loads on every port (shutdown)
*   x4: en rises at 3 us through 1 kOhm with a 1 ns edge, loads on every port (enable)
* Loads: a diode-connected pfet_01v8 W 2 L 1 at the supply for each 20 uA port and five of
* them in parallel (W 10 L 1, nf 5) for ib_vco's 100 uA, each through a 0 V meter.

Vsup sup 0 pwl(0 0 1u {vdd})

* x1: start-up with loads, en tied to vdd
Vm1 sup d1 0
X1 d1 0 d1 a1cp a1vco a1cml a1dcc a1cmp a1det bias
V1cp a1cp l1cp 0
V1vco a1vco l1vco 0
V1cml a1cml l1cml 0
V1dcc a1dcc l1dcc 0
V1cmp a1cmp l1cmp 0
V1det a1det l1det 0
XL1cp l1cp l1cp sup sup sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL1vco l1vco l1vco sup sup sky130_fd_pr__pfet_01v8 w=10 l=1 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9
XL1cml l1cml l1cml sup sup sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL1dcc l1dcc l1dcc sup sup sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL1cmp l1cmp l1cmp sup sup sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL1det l1det l1det sup sup sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* x2: every port held at 0.6 V until 4 us, then at 1.2 V (output resistance of one copy)
Vh2 h2 0 pwl(0 0.6 4u 0.6 4.01u 1.2)
Vm2 sup d2 0
X2 d2 0 d2 a2cp a2vco a2cml a2dcc a2cmp a2det bias
V2cp h2 a2cp 0
V2vco h2 a2vco 0
V2cml h2 a2cml 0
V2dcc h2 a2dcc 0
V2cmp h2 a2cmp 0
V2det h2 a2det 0

* x3: shut down (en at 0 V), loads on every port
Vm3 sup d3 0
X3 d3 0 0 a3cp a3vco a3cml a3dcc a3cmp a3det bias
V3cp a3cp l3cp 0
V3vco a3vco l3vco 0
V3cml a3cml l3cml 0
V3dcc a3dcc l3dcc 0
V3cmp a3cmp l3cmp 0
V3det a3det l3det 0
XL3cp l3cp l3cp sup sup sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL3vco l3vco l3vco sup sup sky130_fd_pr__pfet_01v8 w=10 l=1 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9
XL3cml l3cml l3cml sup sup sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL3dcc l3dcc l3dcc sup sup sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL3cmp l3cmp l3cmp sup sup sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL3det l3det l3det sup sup sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* x4: en rises at 3 us, loads on every port
Ven4 e4s 0 pwl(0 0 3u 0 3.001u {vdd})
Re4 e4s e4 1k
Vm4 sup d4 0
X4 d4 0 e4 a4cp a4vco a4cml a4dcc a4cmp a4det bias
V4cp a4cp l4cp 0
V4vco a4vco l4vco 0
V4cml a4cml l4cml 0
V4dcc a4dcc l4dcc 0
V4cmp a4cmp l4cmp 0
V4det a4det l4det 0
XL4cp l4cp l4cp sup sup sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL4vco l4vco l4vco sup sup sky130_fd_pr__pfet_01v8 w=10 l=1 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9
XL4cml l4cml l4cml sup sup sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL4dcc l4dcc l4dcc sup sup sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL4cmp l4cmp l4cmp sup sup sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL4det l4det l4det sup sup sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.option method=trap
.control
tran 2n 6u 0 2n
wrdata bias.dat i(V1cp) i(V1vco) i(V1cml) i(V1dcc) i(V1cmp) i(V1det) i(Vm1)
+ i(V2cp) i(V2vco) i(V2cml) i(V2dcc) i(V2cmp) i(V2det) i(Vm2)
+ i(V3cp) i(V3vco) i(V3cml) i(V3dcc) i(V3cmp) i(V3det) i(Vm3)
+ i(V4cp) i(V4vco) i(V4cml) i(V4dcc) i(V4cmp) i(V4det) i(Vm4)
+ v(a1cp) v(a1vco) v(x1.su) v(sup)
.endc
.end
