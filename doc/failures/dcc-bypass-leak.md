# dcc: the bypass let part of the correction through

**What failed.** With en low the detector only closed transmission gates across a-b and
errp-errn while its switches kept switching. The uncorrected duty of the bench was not
monotonic in the input (at tt: 38.1 % at 50 % input, 37.8 % at 52.5 %) and moved by up to
5 % between a 4 ns and a 12 ns run.

**Cause.** The pump's current still flowed into a or b with the clock; through the gates'
resistance it left a few mV between errp and errn (more once the ripple filter's resistors
were lowered to 4.3 kOhm), and at about 2.5 % of duty per mV that is a real, slowly
settling correction.

**Fix.** With en low both phase gates (NAND with en) hold both switches on, so the pump's
current splits evenly and no differential current flows; the transmission gates still short
a-b and errp-errn. The uncorrected duty is then monotonic and within 0.3 % between 4 and
12 ns runs (45 to 55 % input, tt); the bench uses 6 ns.
