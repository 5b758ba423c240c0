# Loop bench: the whole macro's operating point

**What failed.** The closed-loop and parked (band-choice) runs of the whole
athalf netlist stopped before their transient: from ngspice's default guess
the first Newton solve failed, and gmin stepping passed through iterates
that the varactor model rejects ("out of range for cosh", in
sky130_fd_pr__cap_var_lvt's charge expression). At tt and ss_hot ngspice
recovered but printed the error; at ff_cold (-40 °C) every stepping method
failed and the run aborted. A .nodeset of the tank, the tail and vctrl alone
did not help. A first try at a guess run also lost the corner's vdd, because
the script appended its .param lines after the .control block that it cut off.

**Cause.** The charge expression takes log(cosh(V/slope)) of the voltage
across the varactor; wild Newton iterates across many nodes overflow it, and
the thermal voltage at -40 °C makes the overflow easier. The macro has about
250 nodes, several bistable (dividers, latches).

**Fix.** athalf/loopbench.py finds the operating point of each band code by
continuation: an op at 27 °C (from the first code's 27 °C solution), then,
from it, an op at the corner's temperature, whose node voltages become a
.nodeset for the runs that make figures. Those runs must be clean (the runner
fails on any error line); only the guess runs may recover from an error. The
deck builder now puts the parameters ahead of the .control block.
