Athalf feedback divider bench: fbdiv driven by a tank-like 2.40 GHz differential sine
* athalf/divbench.py builds its decks from this file: after the title line
* go the corner's models and the cells (div2_cml, cml2cmos, div2_tspc,
* div3_cmos, and with --bias the bias block), then the body of the
* level netlists/fbdiv.spice laid out flat, each block's vdd pin through its
* own 0 V ammeter (vi<instance>) so that the bench reads each block's supply
* current; before .end go the .param lines that override the defaults below
* (the last .param wins), the bias, and one .control block that runs the
* transient and writes the waveforms with wrdata.
*
* The tank: a differential sine of frequency fin about the common mode vcm,
* amplitude vamp on each leg (the defaults are the vco header's figures at
* tt; the script sets each corner's own), through 100 ohm a leg (a tank
* node's source impedance at these frequencies is of that order),
* DC-coupled to inp/inn.
* Loads: fb as the PFD's input (about 5 fF of gates and its wire), fb50 and
* fb200 each as a logic clock input and its wire (about 10 fF).
* Start: vdd ramps from 0 in 1 ns (power-up), the tank runs from t = 0; a
* 0.02 pC kick into c1p at 1.2 ns breaks the perfect symmetry of the
* simulated CML pair (in silicon, noise does that).

.param vdd=1.8
.param fin=2.4e9 vcm=1.03 vamp=0.66 ibias=20u
.param tstop=60n tmax=6p kick=20u

* Supply: a ramp to vdd in 1 ns; its current is the divider's whole current.
vsupply vdd 0 pwl(0 0 1n {vdd})
vground vss 0 0

* The tank, DC-coupled through 100 ohm a leg.
vtankp tp 0 sin({vcm} {vamp} {fin})
vtankn tn 0 sin({vcm} {-vamp} {fin})
rtankp tp inp 100
rtankn tn inn 100

* Loads of the outputs.
cload_fb fb vss 5f
cload_fb50 fb50 vss 10f
cload_fb200 fb200 vss 10f

* Start-up kick (see above).
ikick vss c1p pulse(0 {kick} 1.2n 10p 10p 1n 1)

.option method=trap
.end
