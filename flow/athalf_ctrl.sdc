# Constraints of Athalf's logic (rtl/athalf_ctrl.sv, module athalf_ctrl): read by the flow
# (flow/config.mk) and by the routed-design timing at the slow and fast corners (flow/sta.tcl).
# The ports' drivers and loads are the macro's (the table "Logic" of doc/blocks.md and the
# level netlists/athalf.spice); the user's side is the accelerator's logic, clocked by clk50.

# ---------------------------------------------------------------- clocks
# clk: clk50, the 200 MHz reference divided by 4 (two TSPC dividers): 20 ns.
create_clock -name clk50 -period 20.0 [get_ports clk]

# fb200: the feedback's 200 MHz copy (div3_cmos's aux), counted by the band search on its
# rising edges; its falling edges clock the phase flag's flops (pok's two flops and the run
# counter). Timed at the fastest band that the search can try, not at 200 MHz: band 0 runs at
# up to 2.7809 GHz at ff_cold (the oscillator bench's table, f_b0_hi_ghz at ff_cold,
# clean-clone CI run at 18ee159), so fb200 = 2.7809 GHz / 12 = 231.7 MHz at most: 4.315 ns.
# div3_cmos holds aux high one clock period in three (blocks/div3_cmos.spice: duty 1/3, 0.34
# measured), so the falling edge comes a third of the period after the rise: 1.438 ns here
# (1.667 ns at lock). Paths from a falling-edge flop to another run a whole period; pok's
# path from the rise (its input delay below) to the falling-edge flop runs that third.
create_clock -name fb200 -period 4.315 -waveform {0 1.438} [get_ports fb200]

# fb50: fb200 divided by 4 (two TSPC dividers), counted by the lock detector: 57.9 MHz at most,
# 17.26 ns.
create_clock -name fb50 -period 17.26 [get_ports fb50]

# The three clocks are asynchronous: before lock fb50 and fb200 run at any band's frequency.
# -allow_paths keeps the paths between them in the timer: without it OpenSTA drops the
# crossings' set_max_delay below (checked: 'No paths found'), and a crossing would carry no
# bound at all. Every path between the groups is bounded below.
set_clock_groups -name async_fb -asynchronous -allow_paths \
    -group [get_clocks clk50] -group [get_clocks fb200] -group [get_clocks fb50]

# Clock edges at the ports: fb200 leaves div3_cmos's aux buffer (fb's 10-90 % rise 108.8 ps at
# tt in the divider's bench), fb50 and clk50 a TSPC divider's output inverter, each over about
# 30 um of wire: 0.2 ns allows for the slow corner.
set_input_transition 0.2 [get_ports {clk fb200 fb50}]

# pok: the lock sampler's output (an AND of its two flops, blocks/lock_sampler.spice), sampled
# on fb200's falling edges by two flops (pok1, pok2). The sampler's flops update on the rising
# edges of ref and fb, which at lock lie within 20 ps of each other (the static phase error,
# 9.6 to 19.3 ps at the three corners) and of fb200's rise (aux and the PFD's fb leave
# div3_cmos's q2 through their own inverters), so pok is timed from fb200's rising edge: at
# most 0.8 ns later (the sampler's flops settle 0.17 to 0.37 ns after the later edge and pok
# one NOR gate later: the sampler bench at commit 3eb81e4, schematic; then 0.3 ns for about
# 100 um of wire and the skew between aux and out), at least 0 ns. Before lock pok changes at any time: its
# first flop is a synchroniser (pok2 after it), and only the locked case needs the timed
# sample to be clean, so that the run counter counts the sampler's verdicts.
set_input_delay -clock fb200 -max 0.8 [get_ports pok]
set_input_delay -clock fb200 -min 0.0 [get_ports pok]
set_input_transition 0.2 [get_ports pok]

# ---------------------------------------------------------------- crossings
# The Gray buses of the two feedback counters, from their fb flops to clk50's first
# synchroniser flops (athalf_fbcount's gray to g1): one bit changes per count, so a sample
# is the old or the new count only if every bit arrives within one period of the source clock.
# Bound on the data path alone (clock latencies ignored), one source period each. The phase
# flag (ph_run, a falling-edge flop of fb200) to clk50's ph_sync is one bit and carries the
# same bound as fb200's bus.
set_max_delay -ignore_clock_latency -from [get_clocks fb200] -to [get_clocks clk50] 4.315
set_max_delay -ignore_clock_latency -from [get_clocks fb50] -to [get_clocks clk50] 17.26
# The lost-reference detector: ctog (a clk50 flop that turns over every cycle) to fb50's first
# synchroniser flop rl_s[0], one bit, bound to one fb50 period; its flag rl_f (an fb50 flop)
# reaches clk50's rl_sync through two flops, and the outputs lock, dcc_en, hold and reg_rdata
# through gates, both under the fb50-to-clk50 bound above.
set_max_delay -ignore_clock_latency -from [get_clocks clk50] -to [get_clocks fb50] 17.26
set_false_path -hold -from [get_clocks clk50] -to [get_clocks fb50]
# No hold check on an asynchronous crossing: the first synchroniser flop may take either count.
set_false_path -hold -from [get_clocks fb200] -to [get_clocks clk50]
set_false_path -hold -from [get_clocks fb50] -to [get_clocks clk50]
# Nothing else crosses between the groups: clk50's flops reach no feedback-domain flop (the
# counters are reset by rst_n through their own two flops), and fb50 and fb200 share none.
# A path that came to cross would be timed as synchronous here and show, never go unseen.
# (rst_n's paths to the counters' fsync flops and to the phase flag's falling-edge flops start
# on clk50 by its input delay below, and carry its own bound.)

# rst_n: the asynchronous reset from the accelerator's reset tree. It asserts at once and is
# released through two flops in each clock domain (rsync, and fsync in each counter), so its
# arrival is bounded (one period of the fastest clock it reaches, as a crossing) and has no
# hold check. The phase flag's falling-edge flops take rst_n directly: at its release every
# D input there but the first synchroniser flop's is 0, as its Q is (rtl/athalf_ctrl.sv).
set_max_delay -ignore_clock_latency -from [get_ports rst_n] 4.315
# Its release comes from the accelerator's reset logic, clocked by clk50: an input delay of 0
# on clk50 makes it a constrained input (check_setup); the bound above sets its paths.
set_input_delay -clock clk50 0.0 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]

# ---------------------------------------------------------------- register port
# reg_we, reg_addr, reg_wdata come from the accelerator's logic, clocked by clk50 (doc/registers.md:
# written on clk's rising edge, synchronous to clk): 8 ns (40 % of the cycle) for the user's
# flop and wiring, at least 0.5 ns after the edge (the user's clock-to-output), driven by a
# library buffer.
set reg_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay -clock clk50 -max 8.0 $reg_inputs
set_input_delay -clock clk50 -min 0.5 $reg_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $reg_inputs

# reg_rdata: a mux of flops selected by reg_addr, read by the user's flops on clk50: 8 ns for
# the user's wiring and setup; 20 fF of wire and input pins.
set_output_delay -clock clk50 -max 8.0 [get_ports {reg_rdata[*]}]
set_output_delay -clock clk50 -min 0.0 [get_ports {reg_rdata[*]}]
set_load 0.020 [get_ports {reg_rdata[*]}]

# lock and cal_fail: status to the accelerator's logic (and to STATUS), read on clk50 there:
# the same budget as reg_rdata.
set_output_delay -clock clk50 -max 8.0 [get_ports {lock cal_fail}]
set_output_delay -clock clk50 -min 0.0 [get_ports {lock cal_fail}]
set_load 0.020 [get_ports {lock cal_fail}]

# ---------------------------------------------------------------- the macro's controls
# bias_en, hold, dcc_en, band[3:0], trim[2:0] drive the macro's pins (netlists/athalf.spice,
# about 100 um of wire each, 10 fF) and no flop: the analog side settles in hundreds of ns
# (the bias in 0.44 to 0.54 us, the pump's park in 0.44 to 1.04 us), and the sequencer's waits
# count from clk's edge, the shortest of them T_SETTLE = 6 cycles after a band change. A budget
# of half a cycle (10 ns) for the macro's side keeps every wait within half a cycle of its count.
set analog_outputs [get_ports {bias_en hold dcc_en band[*] trim[*]}]
set_output_delay -clock clk50 -max 10.0 $analog_outputs
set_output_delay -clock clk50 -min 0.0 $analog_outputs
# Loads: the wire's 10 fF plus the gates it drives (blocks/*.spice). bias_en: bias's enable
# inverter and three switches (about 5 fF); hold: the pump's hold inverter and gates (5 fF);
# trim: each bit an inverter and two switches in the pump (5 fF); dcc_en: the detector's two
# NAND gates and pull-ups, W 2 and 3 um (15 fF); band: each bit its switch gate in the bank,
# W 20, 40, 80, 160 um at L 0.15 (about 25, 50, 100, 200 fF), an inverter and the 2 fF there.
set_load 0.015 [get_ports {bias_en hold trim[*]}]
set_load 0.025 [get_ports dcc_en]
set_load 0.040 [get_ports {band[0]}]
set_load 0.065 [get_ports {band[1]}]
set_load 0.115 [get_ports {band[2]}]
set_load 0.215 [get_ports {band[3]}]
