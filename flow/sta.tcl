# The routed design's timing at one corner, in one openroad process (run by flow/run.sh for
# each timing corner in turn): the corner's Liberty, the flow's routed database, its parasitics,
# the project's SDC, propagated clocks and a 5 % derate, early and late, on cells and nets.
# Parasitics: ATHALF_SPEF is read; when ATHALF_RCX_RULES is set it is first written there by
# OpenRCX with those rules (the kit's min or max RC), else it is the flow's own extraction
# (6_final.spef, OpenRCX with the platform's rules).
# Environment: ATHALF_LIB, ATHALF_ODB, ATHALF_SPEF, ATHALF_SDC, ATHALF_CORNER, and
# ATHALF_RCX_RULES (optional).
#
# Sections for the flow bench (athalf/flowbench.py), each between its own two marker lines:
# "== check_setup begin" / "== check_setup end clean C" (OpenSTA's check_setup -verbose: every
# check it has, C its return value, 1 when it found nothing) and "== electrical begin" /
# "== electrical end" (report_check_types' max slew, capacitance and fanout violators), then
# the line "electrical violations max_slew N max_capacitance N max_fanout N" from OpenSTA's own
# counters (called after report_check_types: called first, they crashed openroad 26Q2 here).
foreach name {ATHALF_LIB ATHALF_ODB ATHALF_SPEF ATHALF_SDC ATHALF_CORNER} {
    if {![info exists ::env($name)]} { puts "Error: $name is not set"; exit 1 }
}
set rules [expr {[info exists ::env(ATHALF_RCX_RULES)] ? $::env(ATHALF_RCX_RULES) : ""}]
set inputs {ATHALF_LIB ATHALF_ODB ATHALF_SDC}
if {$rules eq ""} { lappend inputs ATHALF_SPEF } else { lappend inputs ATHALF_RCX_RULES }
foreach name $inputs {
    if {![file readable $::env($name)]} { puts "Error: $name: $::env($name) is not readable"; exit 1 }
}
read_liberty $::env(ATHALF_LIB)
read_db $::env(ATHALF_ODB)
read_sdc $::env(ATHALF_SDC)
set_propagated_clock [all_clocks]
if {$rules ne ""} {
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $rules
    write_spef $::env(ATHALF_SPEF)
}
read_spef $::env(ATHALF_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set parasitics [expr {$rules eq "" ? "flow [file tail $::env(ATHALF_SPEF)]" : "rcx [file tail $rules]"}]
puts "corner $::env(ATHALF_CORNER) liberty [file tail $::env(ATHALF_LIB)] parasitics $parasitics"
report_units
foreach clk [all_clocks] {
    puts [format "clock %s period %.4f" [get_name $clk] [get_property $clk period]]
}
puts "== setup paths"
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
puts "== hold paths"
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
puts "== check_setup begin"
set clean [check_setup -verbose]
puts "== check_setup end clean $clean"
puts "== electrical begin"
report_check_types -max_slew -max_capacitance -max_fanout -violators -no_line_splits
puts "== electrical end"
puts [format "electrical violations max_slew %d max_capacitance %d max_fanout %d" \
          [sta::max_slew_violation_count] [sta::max_capacitance_violation_count] \
          [sta::max_fanout_violation_count]]
puts "== summary"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
report_design_area
