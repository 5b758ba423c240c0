# Flow: the platform's adder map made the counters ripple chains

**What did not work.** The logic's first run through the stock flow (sky130hd's defaults with
read_slang; flow/config.mk with CORE_UTILIZATION 40, NUM_CORES 1) routed cleanly but missed
setup at the slow corner (sky130_fd_sc_hd ss_n40C_1v60, 5 % derate, the flow's SPEF; flow/sta.tcl):
-0.332 ns in the fb200 domain and -0.204 ns in clk50's, with 951 cells out of synthesis. The
fb200 path was the 10-bit incrementer of the band search's feedback counter, bin[0] to bin[9]
through nine half adders (ha_2, ha_4, 0.37 ns each) against the 4.315 ns period; clk50's was
the synchroniser's g2 through the Gray-to-binary XOR chain, a ripple of full adders (the
window's subtraction) and the sequencer's compares into twin[0].

**Cause.** The platform maps every adder through extract_fa and its cells_adders_hd.v to
ha/fa cells, and these chains are ripple chains that ABC does not restructure afterwards.

**Fix.** flow/config.mk clears ADDER_MAP_FILE, as the flow's own example design (gcd) does, and
leaves ABC to map the adders. Before placement (synthesised netlist, ideal clocks, no wires,
slow corner, 5 % derate; `make synth` on each variant), worst setup slack clk50 / fb200:
default -1.810 / -0.902 ns (951 cells); no adder map +1.569 / +0.326 ns (1187 cells);
SYNTH_ARGS = -noabc -2.365 / +1.323 ns (1231); -noabc with no adder map +1.134 / +0.334 ns
(1155). The flow runs with no adder map and no -noabc (SYNTH_ARGS stays empty): -noabc helps
only the incrementer, and costs clk50 more than it has. Routed (CORE_UTILIZATION 40, a run of this flow on 1883d43 before its pin-access setting), the
slow corner then met setup by +0.397 ns and the fast corner hold by +0.099 ns.

What stays: the Gray-to-binary conversion in athalf_fbcount is a serial XOR chain in the RTL
(count[i] = count[i+1] ^ g2[i]), nine XORs (about 4 ns at the slow corner) on clk50's
longest paths; a prefix (log-depth) form would shorten it, and is a change of the RTL.
