# Timing of the routed sequencer at one Liberty corner (run by flow/run.sh, once for each corner, so
# that only one corner is loaded in a session): the final database with the flow's extracted
# parasitics, the project's SDC, propagated clocks and a 5 % derate early and late. Writes to $OUT
# the worst setup and hold slacks, check_setup's findings, the logic's cell area and the outlines,
# and at the typical corner the power. Environment: CORNER LIB ODB SPEF SDC OUT.
foreach v {CORNER LIB ODB SPEF SDC OUT} {
    if {![info exists ::env($v)]} { error "timing.tcl: $v is not set" }
}
foreach f [list $::env(LIB) $::env(ODB) $::env(SPEF) $::env(SDC)] {
    if {![file readable $f]} { error "timing.tcl: cannot read $f" }
}
read_liberty $::env(LIB)
read_db $::env(ODB)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]
# the specification's 5 % derate, set here again whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set fh [open $::env(OUT) w]
puts $fh "corner $::env(CORNER) [file tail $::env(LIB)]"
# unconstrained endpoints, unclocked registers and the like: report.py refuses a report with any
# check_setup returns 1 when it finds nothing
set clean [check_setup -verbose]
puts $fh "check_setup [expr {$clean == 1 ? "clean" : "issues"}]"
puts $fh "setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts $fh "hold_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"

# the logic's cells (taps, fillers and decaps left out) and the outlines
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set logic 0.0
set all 0.0
set ncells 0
foreach inst [$block getInsts] {
    set m [$inst getMaster]
    set a [expr {double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
    set all [expr {$all + $a}]
    if {![regexp {tapvpwrvgnd|__fill|__decap|__diode} [$m getName]]} {
        set logic [expr {$logic + $a}]
        incr ncells
    }
}
set die [$block getDieArea]
set core [$block getCoreArea]
puts $fh "logic_cells $ncells"
puts $fh "logic_area_um2 [format %.2f $logic]"
puts $fh "placed_area_um2 [format %.2f $all]"
puts $fh "die_um [format %.2f [expr {double([$die dx]) / $dbu}]] [format %.2f [expr {double([$die dy]) / $dbu}]]"
puts $fh "core_um [format %.2f [expr {double([$core dx]) / $dbu}]] [format %.2f [expr {double([$core dy]) / $dbu}]]"
close $fh

# the readable reports beside it
report_checks -path_delay max -format full_clock_expanded -digits 3 > $::env(OUT).setup_path
report_checks -path_delay min -format full_clock_expanded -digits 3 > $::env(OUT).hold_path
if {$::env(CORNER) eq "typical"} {
    # default activity of OpenSTA: inputs toggle 0.1 per clock period, registers propagate
    set_power_activity -input -activity 0.1
    report_power -digits 4 > $::env(OUT).power
}
