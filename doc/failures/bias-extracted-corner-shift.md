# Bias block extracted: port currents 0.5 to 0.8 % off the schematic at ss_hot and ff_cold

- Seen: python3 -m athalf.biasbench on build/extracted/bias.spice (the drawn block, commit
  d2c3256) against blocks/bias.spice, no mismatch: a 20 uA port on its diode load gave
  19.54 / 19.54 uA at tt, but 20.07 against 20.18 uA at ss_hot and 19.93 against 19.77 uA
  at ff_cold (ib_vco 100.4 / 101.0 and 99.63 / 98.70 uA). Not the resistor: the schematic
  with xr1 written as the extraction's res_high_po_1p41 gave 20.18 uA again at ss_hot.
- Cause: the kit's sky130_fd_pr__nfet_01v8 shifts its threshold at a corner by
  delvto = swx_vth (0.008 x 8 / l + 0.992)(0.035 x 7 / w + 0.965)(...), with w the device's
  total width: xm2 (w 32, nf 4) and the sinks (w 40, nf 8) get a smaller shift than xm1
  (w 8) and the diode xmr (w 20) in the schematic, while Magic extracts one device a finger
  (all of xm1/xm2 at w 8, every sink finger at w 5). Written finger by finger (115
  devices), the schematic gives the extraction's 20.07 and 19.93 uA exactly.
- What stays: the extraction is what every bench simulates (the fingers are drawn equal);
  the schematic's corner figures are 0.5 to 0.8 % off it for this reason alone.
