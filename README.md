# Athalf

Athalf is the 2.40 GHz core clock of a many-core accelerator, on SKY130 at
1.8 V ±5% from -40 to 125 °C: an integer-N charge-pump PLL (200 MHz reference,
divider fixed at 12) with an LC oscillator and a 4-bit MIM capacitor bank,
followed by an analog duty-cycle corrector that gives a 50% clock whatever the
device mismatch. Every circuit is hand-written SPICE on the kit's
sky130_fd_pr devices, sized from gm/ID and delay tables that Python sweeps in
ngspice (doc/tables/). The logic (start-up sequencer, band search, lock
detection, registers) is SystemVerilog in rtl/; the behavioural model of the
loop runs in ngspice with that logic through d_cosim, and a jitter budget
estimates random jitter from .noise and the oscillator's impulse sensitivity.
The corrector's four cells and the bias block are drawn by one gdstk script
(layout/dcc.py), checked by DRC, LVS and extraction, and every bench
simulates their extracted netlists.

```
ref 200M ─► pfd ─► cp ─► lf ─► vctrl ─► vco + bank + coil ══► div2_cml ══► cml2cmos ─► div2_tspc ─► div3_cmos ─► fb 200M ─► pfd
             │      ▲                            ║  2.4G          1.2G                   600M
             └─► lock_sampler (ref, fb, up, dn) ─► pok (phase within its thresholds, to the logic)
                    ▲
                  bias (currents to cp, vco,     ╚══► dcc_pair ══► dcc_comparator ─► dcc_driver ─► clk_out 2.4G, 200 fF
                   div2_cml and the dcc blocks)         ▲ errp/errn                         │
                                                        └──── dcc_detector ◄────────────────┘
ref ─► div2_tspc ─► div2_tspc ─► clk50 (logic clock)        div3_cmos aux ─► fb200 (feedback copy, band search)
                                                                  └─► div2_tspc ─► div2_tspc ─► fb50 (feedback copy, frequency windows)
```

The datasheet, **doc/datasheet.md**, gives every row at each corner with its margin, where it
comes from and the operating point it was measured at, the loop across its band, the output
while the loop is not locked, power by block, the bank, Kvco, the pump over its range, the spur
through a package model, the jitter budget, the corrector and the logic's routed block; its
tables are generated from the sign-off runs by `python3 -m athalf.datasheet`.

## Results

<!-- results athalf: made by `python3 -m athalf.readme` from build/signoff/athalf/spec/table.md -->
From `the clean-clone CI run at 9c8dffc (.ci/run, signoff run on both configurations)`. Each figure is from transistors (schematic, with the bias block and the corrector's four cells extracted from their layout) unless its row says model or budget; misses are shown as misses. A row that is not measured waits for a part not built yet, and signoff/pending lists it.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest band's lowest frequency, varactor over the pump's output range (transistors) | at most 2.34 | 2.1769 | GHz | ff_cold | 2.064 | 2.1769 | met on the schematic |
| Highest band's highest frequency, varactor over the pump's output range (transistors) | at least 2.46 | 2.6484 | GHz | ss_hot | 2.6484 | 2.78 | met on the schematic |
| Least overlap of two adjacent bands (transistors) | at least 0 | 55.98 | MHz | ss_hot | 55.98 | 133.22 | met on the schematic |
| Static phase error at lock, default pump trim code (transistors, loop run) | at most 40 | 27.243 | ps | ss_hot | 12.437 | 27.243 | met on the schematic |
| Closed-loop bandwidth, -3 dB of the reference-to-output phase transfer (model) | at least 3, at most 6 | 4.853 | MHz | ff_cold | 4.3683 | 4.853 | met on the schematic |
| Phase margin of the open loop (model) | at least 55 | 57.15 | deg | ff_cold | 57.15 | 62.12 | met on the schematic |
| Random jitter 10 kHz to 100 MHz, corrector and driver included, estimated from .noise and the impulse sensitivity (model and budget) | at most 1.5 | 0.5072 | ps | tt | 0.5072 | 0.5072 | met on the schematic |
| Stretch: random jitter 10 kHz to 100 MHz (model and budget) | at most 1.2 | 0.5072 | ps | tt | 0.5072 | 0.5072 | met on the schematic (stretch) |
| Reference spur at 200 MHz offset (transistors, loop run) | at most -42 | -87.451 | dBc | ss_hot | -91.981 | -87.451 | met on the schematic |
| Largest \|output duty - 50 %\| for input duty 40 to 60 %, mismatch on, no trim (corrector bench) | at most 1 | 4.643 | % | ss_hot sample 1 | 0.286 | 4.643 | missed |
| Stretch: largest \|output duty - 50 %\| for input duty 40 to 60 % (corrector bench) | at most 0.5 | 4.643 | % | ss_hot sample 1 | 0.286 | 4.643 | missed (stretch) |
| Lowest input duty of the 35 to 70 % sweep still corrected to 50 +/-1 % (corrector bench) | no limit | 50 | % | tt sample 1 | 34.977 | 50 | measured (stretch) |
| Highest input duty of the 35 to 70 % sweep still corrected to 50 +/-1 % (corrector bench) | no limit | 50 | % | tt sample 1 | 50 | 70.036 | measured (stretch) |
| Cold start to lock, bias and band search included (model) | at most 12 | 8.96 | us | tt | 8.96 | 8.96 | met on the schematic |
| Supply power at lock, corrector and driver included (transistors) | at most 40 | 14.136 | mW | tt | 14.136 | 14.136 | met on the schematic |
| Peak-to-peak reference-to-feedback edge offset over the last 20 reference cycles (transistors) | at most 10 | 0.48558 | ps | tt | 0.48558 | 0.48558 | met on the schematic |
| Peak-to-peak reference-to-feedback edge offset over the last 20 reference cycles (transistors) | at most 10 | 1.2003 | ps | ff_cold | 0.48558 | 1.2003 | met on the schematic |
| Model against transistors on the response to a reference frequency step (model and transistors) | at most 20 | 8.6375 | % | ff_cold | 4.5888 | 8.6375 | met on the schematic |
| Failed self-checks of the logic's bench, closed around the model | at most 0 | 0 | checks | tt | 0 | 0 | met on the schematic |
| Cases run: cold start, loss of lock and relock, band override, corrector bypass, calibration that cannot succeed | at least 5 | 14 | cases | tt | 14 | 14 | met on the schematic |
| Outputs unknown after reset (Icarus) | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5 % derate (OpenROAD flow) | at least 0 | 0.1426 | ns | tt | 0.1426 | 0.1426 | met |
| Worst hold slack, slow and fast corners, 5 % derate (OpenROAD flow) | at least 0 | 0.0931 | ns | tt | 0.0931 | 0.0931 | met |
| Violations left after detailed routing (OpenROAD flow) | at most 0 | 0 | violations | tt | 0 | 0 | met |
<!-- end of results athalf -->

The drawn corrector's own configuration (signoff/athalf_dcc.toml):

<!-- results athalf_dcc: made by `python3 -m athalf.readme` from build/signoff/athalf_dcc/spec/table.md -->
From `the clean-clone CI run at 9c8dffc (.ci/run, signoff run on both configurations)`. The drawn corrector alone: its four cells and the bias block extracted from layout/dcc.py's GDS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest \|output duty - 50 %\| for input duty 40 to 60 %, mismatch on, no trim (extracted corrector bench) | at most 1 | 4.643 | % | ss_hot sample 1 | 0.288 | 4.643 | missed |
<!-- end of results athalf_dcc -->

Where each figure comes from: rows marked (transistors) are from transistor
netlists: the corrector's four cells extracted from their layout
(layout/dcc.py; capacitance only), every other block schematic with its
estimated wire loads; signoff's table calls these "on the schematic" because
not every block is drawn. Rows marked (model) are from the behavioural model
whose parameters the same bench measures on those netlists at that corner,
and the jitter row from the budget, an estimate from .noise and impulse
sensitivities (no noise is simulated in a transient: ngspice's devices are
silent there). The budget row is judged at tt only, so `signoff run` runs
the budget at tt; `signoff sim signoff/athalf.toml budget --corner ss_hot`
(and ff_cold) gave 0.669 and 0.363 ps before the layout (doc/budget.md).

The duty row on the extracted corrector (the corrector bench's chained sweep,
clean-clone CI runs at 18ee159 and 74628c0, the same figures): tt 1.165 / 0.258 / 0.742 / 2.095 / 1.468 /
1.010 %, ss_hot 1.848 / 1.177 / 0.817 / 0.907 / 0.507 / 0.437 %, ff_cold 1.029
/ 0.564 / 0.942 / 1.996 / 1.609 / 1.196 % (samples 1 to 6): 10 of 18 over 1 %,
worst 2.095 % (2.090 % at 958135c, before the hold at the period's mean:
doc/failures/dcc-bench-hold-at-the-phase-value.md). Before the chained sweep (CI at 3f2a83d) the same cells gave
2.111 % worst, 11 of 18 over; its 32 ns corrected runs had not quite settled
(doc/failures/dcc-bench-unsettled-loop.md). On the schematics before the
layout (c44b4ab) it was 1.896 % worst, 7 of 18 over. The sets are not
sample-for-sample comparable with the schematics': the extraction has one
device a finger, so a seed draws other values
(doc/failures/pair-mismatch-samples.md).

Where the chip runs. The logic's band search (rtl/athalf_ctrl.sv; its Python
twin athalf/search.py) counts the 200 MHz feedback copy fb200 over 64 clk50
cycles (256 counts at 2.40 GHz, 0.39 % a count) and ends on the nearer of the
code found and the code above it: the band nearest 2.40 GHz whenever the two distances
differ by 2 counts or more (a count can read one high), either otherwise; the logic bench
checks that rule, with a case placed off centre between two bands (midway_off) where only
the nearer passes. In the CI run at 74628c0 the model's cold start, with
the real logic through d_cosim, ended on band 7 / 5 / 9 at tt / ss_hot /
ff_cold, the nearest band by the bench's own table at every corner (+0.243 /
+0.134 / +0.112 % off 2.40 GHz at the park voltage), and settled at 0.818 /
0.787 / 0.882 V: the bandwidth and phase margin rows are judged there (model
bench, bandwidth_lock_point_mhz). At the band's vctrl ends that a lock can
need (its park frequency off by half the step to its neighbour plus one
count) the model bench printed 4.78 / 4.00 MHz at tt, 5.01 / 2.16 MHz at
ss_hot and 4.69 / 4.75 MHz at ff_cold (it still prints them; `make ends` runs the
same figures alone, outside CI): at ss_hot's high end (1.095 V, Kvco 70 MHz/V) the
loop would be under the specification's 3 MHz. That figure is printed, not a
row; flattening Kvco there is open. The transistor loop starts in the band
that the search's rule gives on its own park-voltage frequencies (search_band
7 / 5 / 9, equal to the nearest band), settled in 90 / 130 / 120 reference
cycles and locked within 7.2 ppm of 2.40 GHz (f_lock_ppm). The static phase error is
the larger of two sizes: the plain mean offset's and the rest offset's (the mean offset less
C1's pull, the offset that C1's still-charging current asks of the pump), until a run settled
to a pull under 0.5 ps shows which is right (at ff_cold C1's pull crosses zero at the stop, and
fits of an exponential to the offsets' tail give 10.2 to 12.1 ps): 13.49 / 19.26 / 9.64 ps at
tt / ss_hot / ff_cold (plain means 13.49 / 19.26 / 9.47 ps, rest offsets 11.92 / 18.01 /
9.64 ps). At tt the start moved with the block
parameters' pump deck (now stepped by its truncation error: icp_gain_a +0.04 %), and the
loop settled at 90 cycles, not 80: the start is a knife edge
(doc/failures/loop-start-off-its-plan.md).

Cost, from the clean-clone CI run at 9c8dffc (8 cores, no other job): CI took 3116 s (51.9
minutes) of wall time and 300.6 CPU-minutes (user and system time of every process it started,
printed by .ci/run), against 35 minutes and 120 CPU-minutes that it aims at: both missed (3330 s
and 349.1 at a9af629, 2243 s and 205.6 at 4d721bd before the bias was drawn; 1583 s and 140.9 at
18ee159 on a faster day). The drawn bias's extraction puts 114 MOSFETs (one a finger) where its
schematic has 26 into every bench, 543 in the closed loop's deck against 450, and the machine ran
the same decks about 1.3 times slower than at 4d721bd. The whole IP's spec check took 2382 s, set
by the three transistor closed loops (block parameters 181 to 202 s, 85 / 110 / 90 reference
cycles to settle in 1296 to 1493 s, 48 after the reference step in 562 to 651 s); then its faults
(708 s: each fault's three corners two at a time). The drawn corrector's configuration ran beside
it at a lower priority on four cores (its spec check 1739 s). What the cuts were, and why the rest
stays: doc/failures/ci-slower-machine.md.

What is open (signoff/pending): the duty row under mismatch (four recorded
attempts, the fourth begun; 30 seeds a corner in doc/duty-seeds.md), in both configurations; the filter-resistor fault, which the
model bench voids instead of failing its row; CI's CPU bar (300.6 CPU-minutes in the run above,
140.9 at best), after three recorded attempts, and its wall bar (51.9 minutes in the run above;
26.4 and 30.6 in earlier runs on a faster day, before the flow and the lock sampler)
(doc/failures/ci-slower-machine.md). The datasheet lists what else is printed and open.
The model against the transistors is judged on a reference frequency step
after lock (+1 MHz, +12 MHz at the output), as its row asks; beside it the
bench prints the bandwidth and phase margin that fit each response (tt:
transistors 4.11 MHz / 61.6 deg, model 4.53 MHz / 61.7 deg, in the clean-clone CI run at 4d721bd).

## The drawn corrector

![The four corrector cells](doc/layout.png)

layout/dcc.py draws dcc_pair, dcc_comparator, dcc_driver and dcc_detector
from rectangles on sky130A's layers (`make layout`, build/gds/CELL.gds; the
plot above is `make layout-plot`). Each cell sits in a p+ guard ring to vss
with its n-wells tapped to vdd; the pair's input and trim pairs and the
comparator's pair and mirror are common-centroid rows with dummies, the
detector is mirror-symmetric about its a/b axis (its L 4 sources and its
cross-coupled loads in common-centroid rows, the floating capacitor as two
anti-parallel MIM halves). `signoff run signoff/athalf_dcc.toml` (in
`signoff help drawn`'s terms) gives, for the four cells: DRC zero in
KLayout's deck and in Magic's full rules, an LVS match by Magic and netgen,
and the extraction (capacitance only):

| Cell | Area, um2 | Extracted wiring, fF |
|---|---|---|
| dcc_pair | 790.71 | 82.13 |
| dcc_comparator | 261.55 | 47.77 |
| dcc_driver | 272.26 | 55.72 |
| dcc_detector | 2549 | 303.76 |
| corrector | 3873.5 | 489.4 |

A planted layout slip (the via on the last drain strip of the driver's
output pfet left out: tests/faults/layout_driver_output_via.patch) is caught
by LVS. Drawn, the chain first limit-cycled at ss_hot: the extracted load on
the comparator's first stage and the pair's outputs raised the chain's duty
gain, and the corrector loop swung by up to 20 % of duty. The comparator's
tail went from 200 to 400 uA and the detector's integrating capacitor from
0.495 to 0.99 pF (doc/failures/dcc-drawn-loop-limit-cycle.md,
dcc-comparator-extracted-o1.md).

## The design at a glance

| Block | What it is (each header gives its sizes, their reasons and its measured figures) |
|---|---|
| vco, bank, coil | Complementary cross-coupled LC core (nfet_01v8_lvt and pfet_01v8 pairs, NMOS tail mirrored from the bias), cap_var_lvt varactors reached from vctrl through a 2.5 kohm tuning-line resistor (so that their tank-rate charge stays off the pump's node), a 4-bit binary MIM bank with NMOS switches; coil 4 nH differential, Q of 10 at 2.40 GHz (pi model) |
| div2_cml, cml2cmos, div2_tspc, div3_cmos | CML master-slave divide-by-2, capacitively coupled self-biased CML-to-CMOS converter, TSPC divide-by-2, static divide-by-3 with no lock-up state |
| lock_sampler | Two TSPC flops beside the PFD: dn sampled on ref's edge and up on fb's, each delayed through an inverter and a res_high_po RC, and their NOR: pok high when the last pair of edges lay within the thresholds (55.5 to 73.5 ps either way over the corners), the logic's phase-lock bit |
| pfd, cp, lf | Tri-state PFD with an inverter-chain reset delay; charge pump with a replica-biased unity-gain amplifier, 12.5 uA x (4 + trim code), hold parking vctrl mid-range; res_high_po and cap_mim_m3_1 filter sized by the type-II equations (athalf/loopmodel.py) from the measured oscillator gain and pump gain |
| bias | Beta multiplier with start-up and enable, one sink a block |
| dcc_pair, dcc_comparator, dcc_driver, dcc_detector | The corrector: resistor-loaded pair on the tank with a differential trim current, comparator, tapered inverter driver into 200 fF, and an integrating differential charge-pump detector with cross-coupled PMOS loads, driven from the driver's output, with one RC ripple filter |
| athalf_ctrl (rtl/) | The logic at 50 MHz: bias wait, vctrl park, a four-step binary band search counting the 200 MHz feedback copy fb200 over 64 clk50 cycles (256 counts at 2.40 GHz, 0.39 % a count), then the nearer of the code found and the code above it, accepted within K_CAL = 2 counts (athalf/search.py is its Python twin), loop close, lock on phase (two 32-cycle frequency windows within one count and the lock sampler's pok high at 32 fb200 edges in a row), lock lost on one pok miss (the loop stays closed) and a new search on a slip sum of three, corrector enable after lock, a safe stop with cal_fail when no band reaches 2.40 GHz, after three searches without a lasting lock or after three losses without one; registers in doc/registers.md |

The model (models/athalf_model.spice, the macro's own ports) is a Verilog-A
oscillator compiled by OpenVAF with a band table, XSPICE PFD and dividers, a
behavioural pump, the real filter's kit elements, the bias's start-up delay
and the corrector as a first-order loop in duty cycle. Its parameters are
measured on the transistor blocks at the same corner in the same bench run
(athalf/blockparams.py), and the real logic runs in it through d_cosim with
Verilator. The model bench gives bandwidth, phase margin and cold start, and the
loop equations at the band's vctrl ends that a lock can need; the
logic bench closes the logic's loops around it (cold start, loss of lock and
relock, band override, corrector bypass, two calibrations that cannot
succeed); the loop bench compares it with the transistors on a reference
frequency step after lock; the budget bench shapes each noise source by the
loop's transfers (doc/budget.md, doc/phase_noise.png).

Every package that the specification names (numpy, scipy, control) is served
by the registry; none stands in for another.

## Two commands on a fresh machine

    make test      # installs the pinned packages if missing, builds, runs the tests (about 2 minutes)
    make loop      # the typical closed loop on transistors; prints its lock figures (about 19 minutes on one core of this machine)

Both first install the pinned packages of requirements.txt when one is
missing (`make deps`) and build the model's oscillator and the logic's
library (`make build`). `make loop` prints a `# phase:` line as each phase
starts: block parameters (the parts that the loop reads: the reduced oscillator
table, the band codes that the logic's search counts at the park voltage and the band it
ends on at every vctrl point, the other codes from the LC band law as stated stand-ins;
the filter, the pump, the park and the divider; the model's idle parts, the bias's
start-up, the corrector's loop and the lock sampler's thresholds, as printed stand-ins;
about 75 s), band search, operating
point, band check, the closed loop (stopped once settled by a count of
reference cycles; an unsettled loop at the cap, or a lock more than 20 ppm off
2.40 GHz, is an error of the bench), the reference step (48 cycles), the model
through the same step; each phase ends with a `# cost:` line (ngspice's CPU
seconds, Newton iterations and time points). `make model`, `make ends`, `make
budget`, `make logic` and `make reset` run the other benches at tt; `make corners` runs the
short block benches at ff 125 C and ss -40 C (doc/corners.md, failures too).
`make flow` takes the logic through the kit's stock OpenROAD flow into build/flow and times
the routed design at the slow and fast corners, each on the flow's parasitics and on the kit's
minimum and maximum RC (about 7 minutes on one core); the flow bench
(`signoff sim signoff/athalf.toml flow --corner tt`) runs the same script and prints the rows'
figures. Outside CI, each writing a generated file that names its run: `make characterise`
(doc/characterisation.md and doc/power.png, kvco.png, pump.png, duty.png: power by block
parked at tt, Kvco over vctrl, the pump's currents and mismatch over 0.1 to 1.7 V, the duty
sweep uncorrected beside corrected; about 25 minutes on two cores), `make acquire`
(doc/acquisition.md and doc/acquisition.png: the typical transistor loop from the park voltage
to lock), `make spur-package` (doc/package_spur.md: the reference spur with the supply
through bond wires) and `make duty-seeds` (doc/duty-seeds.md: the duty row over 30 mismatch
seeds at each corner on the extracted corrector, failed samples listed; about 40 minutes on
three cores). Outside CI and printing only: `make dcc-loop` (the corrector's ripple-filter
pole and loop crossover at the three corners, on the cells' schematics) and `make dcc-sigma`
(the corrected duty's sigma from each detector device's sensitivity and the kit's own
mismatch, at tt).

`bash .ci/run` installs what the project uses, builds, tests, prints
signoff/pending and runs the whole sign-off.

## Sign-off

The project needs the `signoff` command (installed on the machine, not part
of this repository): `signoff run signoff/athalf.toml` runs every bench at the
typical, slow-hot and fast-cold corners and holds each figure to the
specification's limits, which are locked in signoff/athalf.limits.toml;
`signoff run signoff/athalf_dcc.toml` checks the drawn corrector (DRC in
KLayout's deck and Magic's full rules, LVS by Magic and netgen, extraction)
and holds the duty row on its extracted cells alone. Only a
last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that
fails is listed in signoff/pending, which is the one list of what is not met
yet.

## Layout of the repository

| Folder | What it holds |
|---|---|
| blocks/ | One leaf block a file, hand-written SPICE subcircuits (ports in doc/blocks.md) |
| netlists/ | The levels above: fbdiv, dcc, athalf |
| models/ | The coil's pi model and the behavioural blocks of the model |
| rtl/ | The logic (athalf_ctrl.sv), its d_cosim wrapper and the reset test's bench |
| flow/ | The logic's stock OpenROAD flow on sky130hd: config.mk, the SDC, run.sh (make flow), the routed timing at the slow and fast corners, each on three sets of parasitics (sta.tcl) and a pin-access hook |
| benches/ | Plain ngspice decks of the benches |
| layout/ | The corrector's layout: dcc.py (gdstk) draws its four cells into build/gds/, plot.py makes doc/layout.png |
| athalf/ | Python: corners, the ngspice runner, waveform measurements, the block parameters, the benches, the loop equations, the budget, the sizing tables |
| tests/ | pytest tests; tests/cases holds inputs the project wrote; tests/faults the planted faults (patches) |
| doc/ | The datasheet (datasheet.md), block table, register map, budget method, extra corners, characterisation, acquisition and package-spur records, sizing tables, plots, design failures (doc/failures/) |
| signoff/ | The two sign-off configurations (athalf.toml, the whole IP; athalf_dcc.toml, the drawn corrector), their locked limits and the pending list |
