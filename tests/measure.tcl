#!/usr/bin/env tclsh
# Runs each deck in tests/cases against the bench measurements it includes.
# A case states "* expect NAME VALUE TOLERANCE" for each figure, "* expect-none NAME"
# for a figure that must not be printed, or "* expect-fail" when the measurement
# must refuse its input.

set cases [file normalize [file join [file dirname [info script]] cases]]
set passed 0
set failed 0

proc figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(\s|$)} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

foreach deck [lsort [glob -directory $cases *.sp]] {
    set name [file rootname [file tail $deck]]
    set expected {}
    set absent {}
    set must_fail 0
    set handle [open $deck]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\*\s*expect\s+(\S+)\s+(\S+)\s+(\S+)} $line -> figure value tolerance]} {
            lappend expected $figure $value $tolerance
        } elseif {[regexp {^\*\s*expect-none\s+(\S+)} $line -> figure]} {
            lappend absent $figure
        } elseif {[regexp {^\*\s*expect-fail} $line]} {
            set must_fail 1
        }
    }
    close $handle
    if {!$must_fail && [llength $expected] == 0 && [llength $absent] == 0} {
        puts "FAIL $name: the case states no expectation"
        incr failed
        continue
    }

    cd $cases
    catch {exec ngspice -b [file tail $deck] 2>@1} output
    set got [figures $output]
    set refused [regexp -line -nocase {^\s*error|failed!} $output]

    set problems {}
    if {$must_fail} {
        if {!$refused} {
            lappend problems "the measurement accepted its input"
        }
    } else {
        if {$refused} {
            lappend problems "the measurement reported an error"
        }
        foreach {figure value tolerance} $expected {
            if {![dict exists $got $figure]} {
                lappend problems "$figure not printed"
            } elseif {abs([dict get $got $figure] - $value) > $tolerance} {
                lappend problems "$figure = [dict get $got $figure], expected $value +/- $tolerance"
            }
        }
        foreach figure $absent {
            if {[dict exists $got $figure]} {
                lappend problems "$figure printed as [dict get $got $figure], expected none"
            }
        }
    }
    if {[llength $problems]} {
        puts "FAIL $name: [join $problems {; }]"
        incr failed
    } else {
        puts "ok   $name"
        incr passed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
