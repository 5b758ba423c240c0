# The model's oscillator ignored its supply

What failed: in a design review of main at 523b3fd a supply droop on the transistor loop (the
loop bench's tt deck after lock, vdd 1.80 -> 1.71 V over 10 ns) moved fb's offset from
-18.8 ps to -374 ps and the output 14.2 MHz high: the oscillator's supply pushing (the vco
bench measures -119 to -211 MHz/V over the corners) is as large as its Kvco. The model's
oscillator (athalf_osc, models/vco.va) read vctrl and the band bits only, so a droop on the
model's vdd moved nothing but its output levels.

Cause: the model's block parameters had no pushing figure and its oscillator no supply input.

Fix: blockparams measures vco_push_hz_per_v at the lock band and voltage (one table point at
vdd -5 % and +5 %, run_vco_push), behaviour.model_params passes it as m_kpush with the table's
supply m_vsup0, and athalf_osc adds kpush (V(vdd) - V(vss) - vsup0) to its frequency. The
compiled oscillator's known answer: tests/test_behaviour.py,
test_compiled_oscillator_follows_its_supply_pushing; the transistor droop: doc/droop.md
(`make droop`), the model's: doc/droop-model.md (`make droop-model`).
