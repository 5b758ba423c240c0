# cp: an internal net named gnd shorted to ground

What failed: the NMOS dummy switch's gate net was first called gnd; ngspice
treats gnd as node 0 even inside a subcircuit, so that gate sat at 0 V.

Fix: the net is gnm. Avoid gnd as a net name in every block.
