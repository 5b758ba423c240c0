# Athalf

Athalf is the 2.40 GHz core clock of a many-core accelerator, on SKY130 at
1.8 V ±5% from -40 to 125 °C: an integer-N charge-pump PLL (200 MHz reference,
divider fixed at 12) with an LC oscillator and a 4-bit MIM capacitor bank,
followed by an analog duty-cycle corrector that gives a 50% clock whatever the
device mismatch. Every circuit is hand-written SPICE on the kit's
sky130_fd_pr devices, sized from gm/ID and delay tables that Python sweeps in
ngspice (doc/tables/).

```
ref 200M ─► pfd ─► cp ─► lf ─► vctrl ─► vco + bank + coil ══► div2_cml ══► cml2cmos ─► div2_tspc ─► div3_cmos ─► fb 200M ─► pfd
                    ▲                            ║  2.4G          1.2G                   600M
                  bias (currents to cp, vco,     ╚══► dcc_pair ══► dcc_comparator ─► dcc_driver ─► clk_out 2.4G, 200 fF
                   div2_cml and the dcc blocks)         ▲ errp/errn                         │
                                                        └──── dcc_detector ◄────────────────┘
ref ─► div2_tspc ─► div2_tspc ─► clk50 (logic clock)        div3_cmos aux ─► div2_tspc ─► div2_tspc ─► fb50 (feedback copy)
```

## Results

<!-- results: made by `python3 -m athalf.readme` from build/signoff/athalf/spec/table.md -->
<!-- end of results -->

## The design in brief

| Block | What it is (each header gives its sizes, their reasons and its measured figures) |
|---|---|
| vco, bank, coil | Complementary cross-coupled LC core (nfet_01v8_lvt and pfet_01v8 pairs, NMOS tail mirrored from the bias), cap_var_lvt varactors on vctrl, a 4-bit binary MIM bank with NMOS switches; coil 4 nH differential, Q of 10 at 2.40 GHz (pi model) |
| div2_cml, cml2cmos, div2_tspc, div3_cmos | CML master-slave divide-by-2, capacitively coupled self-biased CML-to-CMOS converter, TSPC divide-by-2, static divide-by-3 with no lock-up state |
| pfd, cp, lf | Tri-state PFD with an inverter-chain reset delay; charge pump with a replica-biased unity-gain amplifier, 12.5 uA x (4 + trim code), hold parking vctrl mid-range; res_high_po and cap_mim_m3_1 filter sized by the type-II equations (athalf/loopmodel.py) from the measured oscillator gain and pump gain |
| bias | Beta multiplier with start-up and enable, one sink a block |
| dcc_pair, dcc_comparator, dcc_driver, dcc_detector | The corrector: resistor-loaded pair on the tank with a differential trim current, comparator, tapered inverter driver into 200 fF, and an integrating differential charge-pump detector with cross-coupled PMOS loads, driven from the driver's output, with one RC ripple filter |

The behavioural loop (models/: a Verilog-A oscillator compiled by OpenVAF,
XSPICE PFD and divider, a behavioural pump) closes the same loop filter and
confirmed its sizing before the transistor blocks were swapped in
(`make behaviour`; doc/failures/swap-*.md).

Every package that the specification names (numpy, scipy, control) is served
by the registry; none stands in for another.

## Two commands on a fresh machine

    make loop      # the typical closed loop on transistors; prints its lock figures
    make test      # the tests of the project's own measurements and circuits

`bash .ci/run` installs what the project uses, builds, tests, prints
signoff/pending and runs the whole sign-off.

## Sign-off

The project needs the `signoff` command (installed on the machine, not part
of this repository): `signoff run signoff/athalf.toml` runs every bench at the
typical, slow-hot and fast-cold corners and holds each figure to the
specification's limits, which are locked in signoff/athalf.limits.toml. Only a
last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that
fails is listed in signoff/pending, which is the one list of what is not met
yet.

## Layout of the repository

| Folder | What it holds |
|---|---|
| blocks/ | One leaf block a file, hand-written SPICE subcircuits (ports in doc/blocks.md) |
| netlists/ | The levels above: fbdiv, dcc, athalf |
| models/ | The coil's pi model and the behavioural blocks of the model |
| benches/ | Plain ngspice decks of the benches |
| athalf/ | Python: corners, the ngspice runner, waveform measurements, the benches, the loop equations, the sizing tables |
| tests/ | pytest tests; tests/cases holds inputs the project wrote |
| doc/ | Block table, sizing tables, plots, design failures (doc/failures/) |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
