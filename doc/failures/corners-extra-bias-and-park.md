# Extra corners: the bias currents leave +-30 %, and the pump's park from 1.30 V does not settle at ss -40 C

**What did not work.** `make corners` (athalf/extracorners.py, doc/corners.md) ran the
short block benches at two corners beyond the three of the specification's limits:
ff_hot (ff, 1.89 V, 125 C, res and cap low) and ss_cold (ss, 1.71 V, -40 C, res and cap
high). Two benches failed their own checks there:
- bias (athalf/biasbench.py): every 20 uA port gave 32.05 uA at ff_hot (+60 %) and
  12.86 uA at ss_cold (-36 %), ib_vco 160.1 and 64.4 uA, outside the bench's +-30 %
  window (so its "settled after en rose" checks, which ask for a current within that
  window, fail too). Start-up itself worked (1.03 and 1.47 us).
- pump (athalf/pumpbench.py, cp_bench): at ss_cold vctrl parked by hold from 1.30 V had
  not settled within 10 mV by the end of the 3 us run, so that bench printed no figure
  at ss_cold. At ff_hot the pump's figures were made (parking within 10 mV in 375 to
  415 ns).
The feedback divider divided by 12 at every point of its sweep at both corners, and the
PFD driving the pump gave 2.5 ps (ff_hot) and 8.2 ps (ss_cold) of estimated static phase
error.

**Cause (bias).** The beta multiplier's current goes as 1 / (mobility x R^2). At the
signed-off corners the two move against each other (ss with res high at 125 C: low
mobility, high R; ff with res low at -40 C: high mobility, low R), which is why the
block holds its current there; at the crossed corners both push the same way (ff_hot:
low R and the heat's low mobility both raise the current; ss_cold: high R and the
cold's high mobility both lower it). The pump
current and the loop's gain follow the bias current.

**Cause (park).** Not analysed here: the pump's hold buffer (a1) at ss and -40 C
parks from the top of the range more slowly than the run allows.

**Fix.** None yet: these corners are outside the sign-off's three, and these blocks'
circuits were not changed here. The failures stand in doc/corners.md as they came.
