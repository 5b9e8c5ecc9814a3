#!/usr/bin/env tclsh
# layout/centroid.tcl against typed extractions; exits non-zero on any miss

set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root layout centroid.tcl]
set cases [file join $root tests cases]
set failed 0

proc check {name condition} {
    global failed
    if {$condition} { puts "pass $name" } else { puts "FAIL $name"; incr failed }
}

proc run {case} {
    global script cases
    set status [catch {exec tclsh $script [file join $cases centroid_$case.ext] 2>@1} output]
    return [list $status $output]
}

# finger pairs A B B A B A A B: both centroids at 14.5 um, the soft-start gates left out
lassign [run known] status output
check known_passes [expr {$status == 0}]
check known_inn_x [string match "*inn_x_um = 14.500*" $output]
check known_inp_x [string match "*inp_x_um = 14.500*" $output]
check known_fingers [string match "*inn_fingers = 8*inp_fingers = 8*" $output]

# A A A A B B B B and its mirror: 11.04 um apart, either sign
lassign [run grouped] status output
check grouped_fails [expr {$status != 0}]
check grouped_offset [string match "*offset_x_um = -11.040*" $output]
lassign [run grouped_swapped] status output
check swapped_fails [expr {$status != 0}]
check swapped_offset [string match "*offset_x_um = 11.040*" $output]

# A B B A B A B A: one pair a finger pitch out
lassign [run one_pair_moved] status output
check one_pair_moved_fails [expr {$status != 0}]
check one_pair_moved_offset [string match "*offset_x_um = 1.380*" $output]

check no_inp_fails [lindex [run no_inp] 0]
check no_scale_fails [lindex [run no_scale] 0]
check missing_file_fails [lindex [run no_such_case] 0]

exit [expr {$failed > 0}]
