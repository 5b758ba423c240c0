# Athalf's logic (rtl/athalf_ctrl.sv) through the stock OpenROAD flow on sky130hd.
# Run by flow/run.sh (`make flow`), which gives DESIGN_CONFIG as this file's absolute path
# and WORK_HOME under build/, so that nothing is written into the flow's own folder.
ATHALF_FLOW := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
ATHALF_ROOT := $(patsubst %/,%,$(dir $(ATHALF_FLOW)))

export DESIGN_NAME     = athalf_ctrl
export DESIGN_NICKNAME = athalf_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(ATHALF_ROOT)/rtl/athalf_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ATHALF_FLOW)/athalf_ctrl.sdc
# No full-adder mapping (the platform's cells_adders_hd.v): it made fb200's 10-bit incrementer
# a ripple of half adders and clk50's window subtractions a ripple of full adders (-0.90 and
# -1.81 ns at the slow corner before placement, -0.33 and -0.20 ns after routing), where ABC
# alone gives +0.33 and +1.57 ns before placement. SYNTH_ARGS = -noabc is left out: it gave
# fb200 +1.32 ns but clk50 -2.36 ns (-noabc with no adder map: +0.33 and +1.13 ns).
export ADDER_MAP_FILE :=

# The two corners that the flow repairs, and that flow/sta.tcl times after routing: the pair of
# sky130_fd_sc_hd views that brackets -40..125 C at 1.71..1.89 V as far as the library goes.
# Slow: ss at 1.60 V (0.11 V under the supply's floor) and -40 C, the slower of the library's two
# ss temperatures at that voltage (a flop, four gates and a flop: 1.56 ns at -40 C, 1.43 ns at
# 100 C; OpenSTA on each view). Fast: ff at 1.95 V (0.06 V over the ceiling) and -40 C, the
# faster of its two (0.44 ns against 0.49 ns at 100 C). Not covered: 125 C at any process (the
# library stops at 100 C; at ss the trend from -40 to 100 C is faster, and the 0.11 V under the
# floor stands for the rest) and the mixed process corners (no sf or fs views). RC: the flow
# extracts once, with the platform's one rule set; flow/sta.tcl also times each corner on the
# kit's minimum and maximum RC after routing (athalf/flowbench.py says why).
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The die: CORE_UTILIZATION 70 (a core of about 124 um square), the smallest tried that routes
# cleanly at a modest cost (see doc/failures/flow-die-size.md). The placer raises the platform's
# PLACE_DENSITY of 0.60 to the free area's uniform density (0.81, GPL-0302).
export CORE_UTILIZATION = 70

# Routing cost: one access point a pin at least (the router's default is three) in the global
# router's pin access (flow/pre_global_route.tcl) and in the detailed router, whose other
# arguments are the flow's defaults (DETAILED_ROUTE_ARGS replaces them all).
export PRE_GLOBAL_ROUTE_TCL = $(ATHALF_FLOW)/pre_global_route.tcl
export DETAILED_ROUTE_ARGS  = -or_seed 1 -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -min_access_points 1

export NUM_CORES = 1
export OR_SEED   = 1
