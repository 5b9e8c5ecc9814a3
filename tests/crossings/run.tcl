#!/usr/bin/env tclsh
# bench/crossings_table.tcl against typed cases; exits non-zero on any miss

set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root bench crossings_table.tcl]
set cases [file join $root tests cases]
set failed 0

proc check {name condition} {
    global failed
    if {$condition} { puts "pass $name" } else { puts "FAIL $name"; incr failed }
}

set status [catch {exec tclsh $script [file join $cases crossings_values.csv]} table]
check known_runs [expr {$status == 0}]
check undershoot_per_corner [string match "*| undershoot | mV | 85.2 | 101.5 |*" $table]
# values arrive high first at tt and low first at ss_hot
check range_both_orders [string match "*| phase_margin | deg | 108.1 to 110.2 | 112.5 to 113.8 |*" $table]
check sign_kept [string match "*| accuracy | V | -1.201 to 1.1985 | 1.1911 |*" $table]

set status [catch {exec tclsh $script [file join $cases crossings_values.csv] 1} table]
check one_column [expr {$status == 0 && [regexp -all {\| row \|} $table] == 2}]

check garbled_fails [catch {exec tclsh $script [file join $cases crossings_garbled.csv]}]
check open_quote_fails [catch {exec tclsh $script [file join $cases crossings_open_quote.csv]}]
check missing_fails [catch {exec tclsh $script [file join $cases no_such_values.csv]}]

exit [expr {$failed > 0}]
