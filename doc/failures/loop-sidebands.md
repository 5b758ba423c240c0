# The output's sidebands at multiples of 200 MHz, and the floor of the spur figure

## The figures

The loop bench measures clk_out's rising edges over the last 20 reference
cycles of the closed loop on transistors. Their time error (from the best
fixed period) is fitted by a constant and a cosine and sine at each multiple
of 200 MHz at once (athalf/waves.py, `sidebands`); an amplitude A gives each
sideband 20 log10(pi f_out A). The same measurement of an ideal clock at the
locked frequency, with clk_out's edge slope, on the run's own time points, is
the floor of the method (linear interpolation of the crossings on the
simulator's variable grid): `spur_floor_dbc` and `sideband_NNNm_floor_dbc`.

Before the tuning-line resistor (the loop bench as it was; sidebands
re-measured from those runs' waveforms with the same functions):

| corner  | 200 MHz | 400 MHz | 600 MHz | 800 MHz | 1000 MHz | 1200 MHz |
|---------|---------|---------|---------|---------|----------|----------|
| tt      | 7.4 fs, -85.1 dBc (floor -132) | 43.0 fs, -69.8 (floor -80.0) | 3.6 fs, -91.4 (floor -131) | 31.7 fs, -72.4 (floor -74.6) | 2.2 fs, -95.5 (floor -124) | 21.1 fs, -76.0 (floor -79.2) |
| ss_hot  | 9.5 fs, -82.9 (floor -166) | 16.5 fs, -78.1 (floor -109) | 2.9 fs, -93.3 | 16.3 fs, -78.2 (floor -114) | 1.1 fs, -101.9 | 5.1 fs, -88.4 (floor -121) |
| ff_cold | 5.6 fs, -87.5 (floor -130) | 108.7 fs, -61.7 (floor -89.7) | 3.3 fs, -92.2 | 93.9 fs, -63.0 (floor -69.6) | 2.0 fs, -96.3 | 55.3 fs, -67.6 (floor -88.4) |

## What sets them

- The odd multiples (200, 600, 1000 MHz) are small: 2 to 10 fs, -83 to
  -102 dBc. The reference spur row (at most -42 dBc) has 40 dB of margin.
- The even multiples (400, 800, 1200 MHz) have a period of 2.5 ns: half a
  reference period. The method's floor has that period too: the simulator's
  grid is cut at the reference source's corners, at its rising and its
  falling edge, 2.5 ns apart, so each edge of clk_out sits at a place in its
  grid cell that repeats every 2.5 ns. The floor is large at 800 MHz (at tt
  -74.6 dBc against -72.4 measured: that sideband is mostly the method) and
  10 to 20 dB below the measured 400 MHz and 1.2 GHz sidebands.
  A second estimate of the floor, an ideal clock made of clk_out's own edge
  shape (a Fourier series of 20 to 45 terms fitted to clk_out over the
  window, evaluated on the same time points at the ideal phase), gave the
  same floor at tt within 2 dB: 8 / 17 / 13 fs at 400 / 800 / 1200 MHz.
- The dividers' state loading the tank was the first suspect (div2_cml's
  inputs are on the tank and its state alternates every tank cycle). A run
  says no: the open loop with vctrl held at 0.85 V by a bench source (so that
  no pump or parking acts) and the feedback divider running showed 8.7 fs
  at 400 MHz and 3.8 fs at 1.2 GHz on the tank's own crossings at tt (code 7,
  48 edges, 10 to 30 ns); with the whole feedback divider taken off the tank
  8.7 fs and 3.0 fs; with the corrector taken off 9.4 fs and 1.1 fs. All of
  these sit at that short run's own floor (its 200 MHz reading, with no
  200 MHz source running, was 15 fs). The 43 fs at 400 MHz appear only with
  the reference and the pump running, in the closed loop.
- So what is left above the floor at 400 MHz and 1.2 GHz comes with the
  reference's two edges a period (the reference's falling edge reaches the
  pump through the PFD's input stage, and its rising edge through the reset
  pulses), most at ff_cold, where the edges are fastest. This is an argument
  from these runs, not a run that isolates it.

## Should the design move

No: the largest sideband, -61.7 dBc at 400 MHz at ff_cold (109 fs), is 20 dB
inside the -42 dBc that the specification sets for the reference spur, and
100 fs of periodic error adds 0.07 ps rms to the jitter. They are printed at
every corner (sideband_NNNm_dbc, with their floors) so that a change that
moves them shows.

## Figures after the tuning-line resistor

`signoff sim signoff/athalf.toml loop --corner C` (the bench as it is now),
sideband in dBc with the floor of the same measurement on the ideal clock:

| corner  | 200 MHz | 400 MHz | 600 MHz | 800 MHz | 1000 MHz | 1200 MHz |
|---------|---------|---------|---------|---------|----------|----------|
| tt      | -93.4 (2.8 fs; floor -134.7) | -76.2 (20.4 fs; floor -78.3) | -98.9 | -88.0 (floor -72.1) | -101.9 | -90.7 (floor -95.4) |
| ss_hot  | -86.3 (6.4 fs; floor -117.4) | -76.2 (20.6 fs; floor -113.5) | -99.9 | -78.2 (floor -114.5) | -107.9 | -88.5 (floor -120.6) |
| ff_cold | -107.3 (0.6 fs; floor -128.9) | -67.8 (53.7 fs; floor -87.6) | -101.1 | -68.6 (floor -69.7) | -99.2 | -73.8 (floor -86.3) |

The floor is an estimate, not a bound: at tt the 800 MHz reading (-88.0) lies
below its floor (-72.1), since the real edges and the ideal one do not meet
the grid alike.

The reference spur and narrow-band FM: the 200 MHz component on the
varactors' node (vtune_200m_mv 0.036 / 0.144 / 0.012 mV, behind XRT; on
vctrl 0.095 / 0.355 / 0.029 mV) and the oscillator's gain fitted in the same
run (kvco_mhz_per_v 140.6 / 98.4 / 192.5) predict 20 log10(Kvco Vm / 2 f_ref)
= -98.0 / -89.0 / -105.1 dBc against the -93.4 / -86.3 / -107.3 dBc measured
on the edges: within 2 to 5 dB, so the reference spur is the 200 MHz ripple
that the pump leaves on the tuning node. It stands 8 / 3 / 20 dB lower than
before the tuning-line resistor (-85.1 / -82.9 / -87.5 dBc), XRT's pole at
about 200 MHz filtering that ripple; the runs differ in their start too.
