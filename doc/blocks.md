# Athalf: blocks, ports and the signals between them

Athalf is one analog macro, `athalf` (hand-written SPICE on SKY130 sky130_fd_pr
devices), and its logic, `athalf_ctrl` (SystemVerilog, clocked at 50 MHz), on
one 1.8 V supply (`vdd`, `vss`). This table lists the ports as built; where a
block gained a port that its design needs, the reason is given.

```
ref 200M ─► pfd ─► cp ─► lf ─► vctrl ─► vco + bank + coil ══► div2_cml ══► cml2cmos ─► div2_tspc ─► div3_cmos ─► fb 200M ─► pfd
                    ▲                            ║  2.4G          1.2G                   600M
                  bias (currents to cp, vco,     ╚══► dcc_pair ══► dcc_comparator ─► dcc_driver ─► clk_out 2.4G, 200 fF
                   div2_cml and the dcc blocks)         ▲ errp/errn                         │
                                                        └──── dcc_detector ◄────────────────┘
ref ─► div2_tspc ─► div2_tspc ─► clk50 (logic clock)        div3_cmos aux ─► fb200 (feedback copy, band search)
                                                                  └─► div2_tspc ─► div2_tspc ─► fb50 (feedback copy, frequency windows)
ref, fb, up, dn (the pfd's) ─► lock_sampler ─► pok (phase lock flag, to the logic)
```

## Leaf blocks: `blocks/NAME.spice`, ports in this order

| Block | Ports | What it is |
|---|---|---|
| bias | vdd vss en ib_cp ib_vco ib_cml ib_dcc ib_cmp ib_det | Beta multiplier with start-up. Gained ib_cmp and ib_det so that each current-using block of the corrector has its own reference |
| pfd | vdd vss ref fb up upb dn dnb | Tri-state phase-frequency detector with a transistor reset delay |
| cp | vdd vss up upb dn dnb vctrl ib hold t0 t1 t2 | Charge pump with a replica-biased unity-gain amplifier; `hold` parks vctrl mid-range; `t<2:0>` pump trim |
| lf | vctrl vss | res_high_po in series with cap_mim_m3_1, and a second cap_mim_m3_1 |
| vco | vdd vss outp outn vctrl ib | Cross-coupled NMOS/PMOS core with its cap_var_lvt varactor |
| bank | vdd vss outp outn b0 b1 b2 b3 | 4-bit binary-weighted cap_mim_m3_1 bank and its switches |
| div2_cml | vdd vss inp inn outp outn ib | CML master-slave divide-by-2 |
| cml2cmos | vdd vss inp inn out | CML to rail-to-rail converter |
| div2_tspc | vdd vss clk out | TSPC divide-by-2 |
| div3_cmos | vdd vss clk out aux | Static CMOS divide-by-3. Gained aux, a second output buffered apart from out, for the divide-by-4 of fb50 and for fb200 to the logic: out (fb) then drives the PFD alone, and the state-dependent clock load of fb50's first div2_tspc no longer makes fb's edge delay alternate from cycle to cycle |
| dcc_pair | vdd vss inp inn outp outn errp errn ib | Resistor-loaded pair with the differential trim current that errp/errn steer into its loads |
| dcc_comparator | vdd vss inp inn out ib | Restores rail-to-rail swing |
| dcc_driver | vdd vss in out | Inverter driver for 200 fF |
| dcc_detector | vdd vss clk errp errn ib en | Integrating detector, its capacitor and one RC ripple filter; `en` low holds errp = errn |
| lock_sampler | vdd vss ref fb up dn pok | Phase-lock flag: two TSPC flip-flops, one samples dn on ref's delayed edge, one up on fb's; pok = their AND, high when at the last pair of edges -tau_lead < t_fb - t_ref < tau_lag |

The coil is not a block: `models/coil.spice` holds its pi model (`coil p n`),
placed between outp and outn in the level above.

## Levels above: `netlists/NAME.spice`

| Level | Ports | Holds |
|---|---|---|
| fbdiv | vdd vss inp inn ib fb fb50 fb200 | div2_cml, cml2cmos, div2_tspc, div3_cmos, and the divide-by-4 of fb. Gained fb200, div3_cmos's aux (fb's copy with its own buffer), so that the logic's band search counts the feedback at 200 MHz (0.39 % a count in its window, where fb50 gave 1.56 %) |
| dcc | vdd vss inp inn clk_out ib_pair ib_cmp ib_det en | dcc_pair, dcc_comparator, dcc_driver, dcc_detector |
| athalf | vdd vss ref clk_out clk50 fb50 fb200 bias_en hold dcc_en b0 b1 b2 b3 t0 t1 t2 pok | Every block, the coil, the divide-by-4 of ref, and the wire loads between blocks. fb200 as fbdiv's. Gained pok, the lock sampler's output, so that the logic's lock flag means phase lock, not only frequency within its windows |

## The signals between blocks

- **Reference currents.** Every `ib*` port of bias *sinks* its current (the
  drain of an NMOS mirror) from the receiving block, whose `ib` port is the
  gate and drain of a diode-connected pfet_01v8 to vdd; the block mirrors it,
  except the pump's current sources, which take V_ref / R_ref from the pump's own
  reference (its header; ib biases that reference and the pump's amplifiers).
  Nominal: ib_vco 100 µA, every other port 20 µA. `en` low turns them all off.
- **vctrl.** The pump's output range, and so the varactor's, is 0.40 to 1.30 V
  at every corner (1.30 V is vdd - 0.41 V at 1.71 V). `hold` high parks vctrl
  at 0.85 V and stops the pump. Raising vctrl raises the frequency.
- **Band code.** b3..b0 is a binary number; each bit high switches its
  capacitor onto the tank, so a higher code gives a lower frequency.
- **Pump trim.** t2..t0 is a binary number; the default code is 100 (4).
- **Tank.** outp/outn each swing about their common mode (the vco header
  states the swing and common mode measured at each corner). Loads on the tank:
  the gates of div2_cml's input pair and of dcc_pair's input pair.
- **Logic levels.** pfd, div2_tspc, div3_cmos, cml2cmos out, dcc_comparator
  out and dcc_driver out are rail to rail.
- **Wire loads.** Every block gives each internal net an estimated wire
  capacitance `cw_*` to vss, with the estimate's reason in a comment; the levels
  above hold the loads of the nets between blocks.

## Logic: `rtl/athalf_ctrl.sv`, module `athalf_ctrl`

| Port | Direction | What it is |
|---|---|---|
| clk | in | clk50, the 50 MHz logic clock (the reference divided by 4) |
| rst_n | in | asynchronous reset, active low; released synchronously (two flops on clk) |
| fb50 | in | the feedback divided by 4 (50 MHz at lock): counted by the frequency windows of the lock check and the slip sum |
| fb200 | in | the feedback's 200 MHz copy (div3_cmos's aux): counted by the band search on its rising edges; its falling edges sample pok |
| pok | in | the lock sampler's output (the macro's pin pok): high when the PFD's last pair of rising edges lay within the sampler's thresholds; sampled on fb200's falling edges through two flops, N_PHASE = 32 highs in a row make the phase flag that lock needs |
| reg_we, reg_addr[1:0], reg_wdata[7:0] | in | register write, synchronous to clk (doc/registers.md) |
| reg_rdata[7:0] | out | the register that reg_addr selects |
| bias_en, hold, band[3:0], trim[2:0], dcc_en | out | to the macro's pins of the same names (band[k] to bk, trim[k] to tk) |
| lock, cal_fail | out | lock: the frequency check passed and the phase flag is up (phase lock); cal_fail: the sequencer stopped in FAIL (no band within tolerance, MAX_TRIES searches or K_LOSSES losses of lock without a lock held 10.24 us) |

fb50 and fb200 are each counted in their own clock domain by a Gray-code counter that
crosses to clk through two flops; the phase flag, counted on fb200's falling edges, crosses
to clk through two flops too. rtl/athalf_ctrl_cosim.sv wraps the module in one input and one
output vector for ngspice's d_cosim (its header gives the bit order: 16 input bits with pok
at in_vec[11], 20 output bits).
