# Model parameters: the oscillator's table read while vctrl and vtune were still moving

- What failed: (1) with vctrl's source behind 1 kohm until 4 ns and 100 Mohm after (the
  oscillator bench's way of leaving vctrl to the filter), the table's points sat 45 to
  64 mV above their aim in the 6 to 12 ns window at tt: the varactors' mean charge shifts
  as the swing grows and lands on vctrl. (2) After the oscillator gained its tuning
  resistor (blocks/vco.spice, XRT to the varactors' node vtune), the kvco step run gave
  100.7 MHz/V at tt where the table's slope was about 190 MHz/V: the frequency was still
  falling by 1.7 MHz/ns when vctrl stepped at 10 ns.
- Cause: the varactors' node vtune, behind 2.5 kohm, settles in about 15 ns from the
  kick (band 7 at tt: 9 MHz above its final frequency at 6 ns, 0.9 MHz at 12 ns), and the
  step's before-window caught that drift.
- Fix: the table decks keep 1 kohm all through (40 times the filter's impedance at the
  tank's rate, so the ripple on vctrl is the loop's) and read each band at its points'
  measured mean vctrl (athalf/blockparams.py, at_points); the window is 11 to 16 ns; the
  kvco step comes at 20 ns and is read 13 to 16 ns after it (it settles with about 3 ns).
  A 60 ns run at tt, band 7, showed the frequency flat within 0.2 MHz from 16 ns on and
  194 MHz/V for a 50 mV step.
