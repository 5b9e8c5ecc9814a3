#!/usr/bin/env tclsh
# bench/compare_rc_table.tcl against typed cases; exits non-zero on any miss

set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root bench compare_rc_table.tcl]
set cases [file join $root tests cases]
set tracking [file join $cases compare_rc_tracking.csv]
set fixed [file join $cases compare_rc_fixed.csv]
set failed 0

proc check {name condition} {
    global failed
    if {$condition} { puts "pass $name" } else { puts "FAIL $name"; incr failed }
}

set status [catch {exec tclsh $script $tracking $fixed} table]
check known_runs [expr {$status == 0}]

# the worst arrives last in the tracking case and first in the fixed one, or the reverse
check spread_both_ends [string match "*| signed (2) | 1.07 (ss_hot iload=1m) to 1.13 (tt iload=10m) | 1.11 (tt iload=1m) to 1.25 (ss_hot iload=1m) |*" $table]
check phase_margin_least [string match "*worst (deg) | signed (2) | 104.2 (ss_hot iload=1m) | 98.6 (ss_hot iload=1m) |*" $table]
check unity_gain_least [string match "*worst (MHz) | signed (2) | 7.2 (ss_hot iload=10m) | 7.9 (ss_hot iload=10m) |*" $table]
check undershoot_greatest [string match "*worst (mV) | signed (2) | 100.4 (ss_hot) | 88.1 (ss_hot) |*" $table]

# crossings kept apart from the signed corners
check crossings_apart [string match "*worst (deg) | crossings (1) | 61.3 (ss_hot_fastrc iload=1m) | 70.2 (ss_hot_fastrc iload=1m) |*" $table]
check crossing_not_run [string match "*worst (mV) | crossings (1) | 92.5 (ss_hot_fastrc) | not run |*" $table]
check one_side_listed [string match "*In one run only*undershoot at ss_hot_fastrc.*" $table]
check quiescent_both [string match "*| tt | 315.2 (tt iload=1m) to 316 (tt iload=10m) | 315.1 (tt iload=1m) to 315.9 (tt iload=10m) |*" $table]

set status [catch {exec tclsh $script $fixed $tracking} table]
check columns_follow_arguments [expr {$status == 0 && [string match "*worst (mV) | signed (2) | 88.1 (ss_hot) | 100.4 (ss_hot) |*" $table]}]

check garbled_fails [catch {exec tclsh $script $tracking [file join $cases compare_rc_garbled.csv]}]
check row_missing_fails [catch {exec tclsh $script [file join $cases compare_rc_no_undershoot.csv] $fixed}]
check file_missing_fails [catch {exec tclsh $script $tracking [file join $cases no_such_values.csv]}]
check one_argument_fails [catch {exec tclsh $script $tracking}]

exit [expr {$failed > 0}]
