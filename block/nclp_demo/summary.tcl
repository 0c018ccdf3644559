# ------------------------------------------------------------------
# summary.tcl    Floorplan, cells and typical timing of the routed block
# ------------------------------------------------------------------

# Run from the project root by openroad, with RESULTS set to the flow's
# results folder. Each line written to SUMMARY is a key and its values.

set results  $::env(RESULTS)
set out      [open $::env(SUMMARY) w]
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

read_liberty $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty lib/tokring_nclp_typ_1p20V_25C.lib
read_db      $results/6_final.odb
read_sdc     $results/6_final.sdc
read_spef    $results/6_final.spef

set block [ord::get_db_block]
set units [[ord::get_db_tech] getDbUnitsPerMicron]
proc um {value} { return [format %.3f [expr {double($value) / $::units}]] }

# Floorplan
set die  [$block getDieArea]
set core [$block getCoreArea]
puts $out "die_um [um [$die xMin]] [um [$die yMin]] [um [$die xMax]] [um [$die yMax]]"
puts $out "core_um [um [$core xMin]] [um [$core yMin]] [um [$core xMax]] [um [$core yMax]]"
puts $out "rows [llength [$block getRows]]"

# Cells
set clock_buffers 0
foreach inst [$block getInsts] {
    set master [[$inst getMaster] getName]
    if {![info exists cells($master)]} {
        set cells($master) 0
        set area($master) [expr {double([[$inst getMaster] getWidth]) * [[$inst getMaster] getHeight] / $units / $units}]
    }
    incr cells($master)
    if {[string match clkbuf_* [$inst getName]]} { incr clock_buffers }
}
foreach master [lsort [array names cells]] {
    puts $out "cell $master $cells($master) [format %.4f $area($master)]"
}
puts $out "clock_buffers $clock_buffers"

# Timing at the typical corner
puts $out "period_ns [format %.3f [get_property [get_clocks clk] period]]"
# OpenSTA keeps times in seconds; the library's unit is the ns.
puts $out "setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts $out "hold_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
puts $out "setup_tns_ns [format %.4f [sta::time_sta_ui [sta::total_negative_slack_cmd max]]]"
puts $out "slew_violations [sta::max_slew_violation_count]"
puts $out "cap_violations [sta::max_capacitance_violation_count]"

# Loop cuts that OpenSTA made itself
# OpenSTA levelizes without the SDC and cuts each loop where its search closes
# it. A cut is sound only on an arc that the SDC disables as well.
with_output_to_variable report { report_disabled_edges }
set cuts 0
foreach line [split $report "\n"] {
    set line [string trim $line]
    if {[regexp {^(\S+) (\S+) (\S+) .*loop$} $line -> instance from to]} {
        incr cuts
        set kind [expr {[regexp {constraint, loop$} $line] ? "disabled" : "enabled"}]
        set master [get_property [get_cells $instance] ref_name]
        puts $out "loop_cut $master $instance $from $to $kind"
    }
}
puts $out "loop_cuts $cuts"

# Timed paths through the handshake, which must be none
set gates [get_cells -filter "ref_name == nclp_th22_1" *]
set paths [find_timing_paths -through [get_pins -of_objects $gates] -path_delay min_max \
    -group_path_count 1000 -endpoint_path_count 1000 -unique_paths_to_endpoint]
puts $out "handshake_paths [llength $paths]"

# Timed paths through the adder's carry and sum leaves, which must be some
set leaves [concat [get_cells -filter "ref_name == nclp_th23_1" *] \
    [get_cells -filter "ref_name == nclp_th34w2_1" *]]
set paths {}
if {[llength $leaves] > 0} {
    set paths [find_timing_paths -through [get_pins -of_objects $leaves] -path_delay max \
        -group_path_count 1000 -endpoint_path_count 1000 -unique_paths_to_endpoint]
}
puts $out "adder_paths [llength $paths]"

# Unconstrained endpoints
set scratch [file join [file dirname $::env(SUMMARY)] check_setup.txt]
check_setup -verbose -unconstrained_endpoints > $scratch
set stream [open $scratch r]
set endpoints {}
foreach line [split [read $stream] "\n"] {
    if {[regexp {^\s+(\S+)$} $line -> pin]} { lappend endpoints $pin }
}
close $stream
foreach pin $endpoints { puts $out "unconstrained $pin" }
puts $out "unconstrained_endpoints [llength $endpoints]"
close $out
