#!/usr/bin/env tclsh
# Known answers and refusals of the report reader in flow/flow.tcl.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root flow flow.tcl]
set cases [file join $root tests cases]
set passed 0
set failed 0

proc case_text {name} {
    return [read_text [file join $::cases $name]]
}

# script is run in the caller's scope; expected is a dict, or "fail"
proc check {name script expected} {
    if {[catch {uplevel 1 $script} got]} {
        if {$expected eq "fail"} {
            puts "ok   $name (refused: $got)"
            incr ::passed
        } else {
            puts "FAIL $name: $got"
            incr ::failed
        }
        return
    }
    if {$expected eq "fail"} {
        puts "FAIL $name: accepted, read $got"
        incr ::failed
        return
    }
    set problems {}
    dict for {key value} $expected {
        if {![dict exists $got $key]} {
            lappend problems "no $key"
        } elseif {[dict get $got $key] != $value} {
            lappend problems "$key = [dict get $got $key], expected $value"
        }
    }
    if {[llength $problems]} {
        puts "FAIL $name: [join $problems {; }]"
        incr ::failed
    } else {
        puts "ok   $name"
        incr ::passed
    }
}

# final timing report
check finish_known {worst_slacks [case_text flow_finish_known.rpt]} {setup 41.07 hold 0.21}
check finish_hold_violated {worst_slacks [case_text flow_finish_hold_violated.rpt]} {setup 12.50 hold -0.35}
check finish_fast_second {worst_slacks [case_text flow_finish_fast_second.rpt]} {setup 38.64 hold 0.18}
check finish_slow_second {worst_slacks [case_text flow_finish_slow_second.rpt]} {setup 38.90 hold 0.19}
check finish_one_corner {worst_slacks [case_text flow_finish_one_corner.rpt]} fail
check finish_truncated {worst_slacks [case_text flow_finish_truncated.rpt]} fail
check finish_bad_number {worst_slacks [case_text flow_finish_bad_number.rpt]} fail
check finish_empty {worst_slacks ""} fail

# route log
check route_known {
    set log [case_text flow_route_known.log]
    dict create route [route_violations $log] antenna [antenna_violations $log]
} {route 3 antenna 1}
check route_unfinished {route_violations [case_text flow_route_unfinished.log]} fail

# KLayout deck: density rules by name, whatever their descriptions say
check drc_known {deck_violations [case_text flow_drc_known.lyrdb]} {counted 2 density 2}
check drc_named {deck_violations [case_text flow_drc_named.lyrdb]} {counted 2 density 2}
check drc_truncated {deck_violations [case_text flow_drc_truncated.lyrdb]} fail

# the logic's tests on the routed netlist
check unit_known {dict create failed [unit_failures [case_text flow_unit_known.txt]]} {failed 0}
check unit_failed {dict create failed [unit_failures [case_text flow_unit_failed.txt]]} {failed 9}
check unit_no_summary {unit_failures [case_text flow_unit_no_summary.txt]} fail
check unit_twice {unit_failures [case_text flow_unit_twice.txt]} fail
check unit_empty {unit_failures ""} fail
check reset_known {dict create failed [reset_failures [case_text flow_reset_known.txt]]} {failed 11}
check reset_no_clear {reset_failures [case_text flow_reset_no_clear.txt]} fail
check reset_garbled {reset_failures [case_text flow_reset_garbled.txt]} fail
check reset_twice {reset_failures [case_text flow_reset_twice.txt]} fail

# a work folder laid out as the flow leaves it
set work [file join $root build tests flow_work]
file delete -force $work
set tail [list $platform $design base]
file mkdir [file join $work reports {*}$tail] [file join $work logs {*}$tail]
file copy [file join $cases flow_finish_known.rpt] [file join $work reports {*}$tail 6_finish.rpt]
file copy [file join $cases flow_drc_known.lyrdb] [file join $work reports {*}$tail 6_drc.lyrdb]
file copy [file join $cases flow_route_known.log] [file join $work logs {*}$tail 5_2_route.log]
check work_known {read_figures $work} {violations 6 density 2 setup 41.07 hold 0.21}

file delete [file join $work reports {*}$tail 6_drc.lyrdb]
check work_no_drc_report {read_figures $work} fail
check work_missing {read_figures [file join $root build tests flow_nowhere]} fail
check netlist_missing {netlist_tests $work} fail
file delete -force $work

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
