# vco: tank common mode above 1.1 V with a wide PMOS pair

**What failed.** With the PMOS pair at W 160 um the tank's common mode in
oscillation was 1.12 to 1.16 V at tt (tail 1.1 to 2.0 mA; bench points at
code 8, vctrl 0.85 V), above the 0.8 to 1.1 V that the NMOS input pairs of
div2_cml and dcc_pair (DC-coupled to the tank) are designed for, and it would
rise further at ff_cold.

**Cause.** With the tail at the bottom, the PMOS pair sets the common mode at
vdd less its |VGS|; a wide pair runs at low current density and small |VGS|.

**Fix.** W 80 um: the common mode is 1.03 V at tt, 0.97 V at ss_hot and
1.10 V at ff_cold (band near 2.40 GHz, vctrl 0.85 V); over all codes and
both vctrl ends 0.94 to 1.10 V. It also takes 0.15 pF a node off the tank.
