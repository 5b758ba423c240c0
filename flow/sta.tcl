# The routed design's timing at one corner, in one openroad process (run by flow/run.sh for
# the slow and the fast corner in turn): the corner's Liberty, the flow's routed database and
# its extracted parasitics (6_final.spef, OpenRCX with the platform's rules), the project's SDC,
# propagated clocks and a 5 % derate, early and late, on cells and nets.
# Environment: ATHALF_LIB, ATHALF_ODB, ATHALF_SPEF, ATHALF_SDC, ATHALF_CORNER.
foreach name {ATHALF_LIB ATHALF_ODB ATHALF_SPEF ATHALF_SDC ATHALF_CORNER} {
    if {![info exists ::env($name)]} { puts "Error: $name is not set"; exit 1 }
}
foreach name {ATHALF_LIB ATHALF_ODB ATHALF_SPEF ATHALF_SDC} {
    if {![file readable $::env($name)]} { puts "Error: $name: $::env($name) is not readable"; exit 1 }
}
read_liberty $::env(ATHALF_LIB)
read_db $::env(ATHALF_ODB)
read_sdc $::env(ATHALF_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(ATHALF_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "corner $::env(ATHALF_CORNER) liberty [file tail $::env(ATHALF_LIB)]"
report_units
foreach clk [all_clocks] {
    puts [format "clock %s period %.4f" [get_name $clk] [get_property $clk period]]
}
puts "== setup paths"
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
puts "== hold paths"
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
puts "== unconstrained endpoints"
check_setup -verbose
puts "== electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "== summary"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
report_design_area
