# Model bench: the step check voided the run of a poorly damped loop

- What failed: on a copy with the planted filter fault (tests/faults/
  circuit_lf_resistor_length.patch, R about 1.4 kohm), the model bench at tt found a
  phase margin of 13.1 deg and a bandwidth of 2.34 MHz, but its own step check then
  stopped the run with an Error: the step missed the equations' prediction by 37.3 % of
  the step. A voided run is no catch of the fault, and the row's figure was lost.
- Cause: the step run started 200 ps off lock with hold released at 2 ns, and at 13 deg
  the loop still rang (61.8 ps of lock wander) when the reference stepped 160 cycles
  later; the response was also normalised to the mean of its last 20 feedback periods,
  which a loop that still rings at the run's end does not reach.
- Fix: the step run starts at rest (vctrl and the filter at the lock point, fb on time,
  hold low from the start), and the response is normalised to the step's exact end,
  12 (200 MHz + 1 MHz), which a type-II loop reaches whatever its damping. The check's
  threshold (10 % of the step) is unchanged.
