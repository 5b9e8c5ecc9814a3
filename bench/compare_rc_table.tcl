#!/usr/bin/env tclsh
# Markdown table of two signoff sim runs of the same benches and corners, one with the
# tracking nulling resistor and one with the fixed rppd one, from their spec/values.csv.
# Usage: tclsh bench/compare_rc_table.tcl TRACKING.CSV FIXED.CSV

proc fail {message} {
    puts stderr "compare_rc_table: $message"
    exit 1
}

source [file join [file dirname [file normalize [info script]]] values_csv.tcl]

# dict of row -> list of {value where}
proc read_values {path} {
    set values [dict create]
    foreach line [value_lines $path] {
        set fields [fields $line]
        if {[llength $fields] != 5} { fail "$path: unparsed line: $line" }
        lassign $fields row where value
        if {![string is double -strict $value]} { fail "$path: no number in: $line" }
        if {[lindex [split $where " "] 0] eq ""} { fail "$path: no corner in: $line" }
        dict lappend values $row [list $value $where]
    }
    return $values
}

set signed {tt ss_cold ss_hot ff_hot ff_cold}

proc group_of {where} {
    global signed
    expr {[lindex [split $where " "] 0] in $signed ? "signed" : "crossings"}
}

proc corners {values row group} {
    set result {}
    if {![dict exists $values $row]} { return $result }
    foreach pair [dict get $values $row] {
        set corner [lindex [split [lindex $pair 1] " "] 0]
        if {[group_of $corner] eq $group && $corner ni $result} { lappend result $corner }
    }
    return $result
}

# the pair with the least (or greatest) value in one group of corners
proc pick {values row group sense} {
    set best {}
    foreach pair [dict get $values $row] {
        if {[group_of [lindex $pair 1]] ne $group} { continue }
        set value [lindex $pair 0]
        if {$best eq "" || ($sense eq "least" && $value < [lindex $best 0])
                || ($sense eq "greatest" && $value > [lindex $best 0])} {
            set best $pair
        }
    }
    return $best
}

proc show {pair} {
    if {$pair eq ""} { return "not run" }
    return "[format %.4g [lindex $pair 0]] ([lindex $pair 1])"
}

lassign $argv tracking_path fixed_path
if {$fixed_path eq ""} { fail "usage: compare_rc_table.tcl TRACKING.CSV FIXED.CSV" }
set runs [list [read_values $tracking_path] [read_values $fixed_path]]

# figure, row, what is worst
set figures {
    {"wz/wt, least and greatest" zero_tracking spread}
    {"phase margin at 1 and 10 mA, worst (deg)" phase_margin least}
    {"unity-gain frequency at 10 mA, worst (MHz)" unity_gain least}
    {"undershoot, 1 to 10 mA in 10 ns, worst (mV)" undershoot greatest}
}
foreach values $runs path [list $tracking_path $fixed_path] {
    foreach figure $figures {
        set row [lindex $figure 1]
        if {![dict exists $values $row]} { fail "$path: no $row values" }
    }
}

puts "| figure | corners | tracking (spice/comp.spice) | fixed rppd (bench/comp_rc.spice) |"
puts "|---|---|---|---|"
set missing {}
foreach figure $figures {
    lassign $figure label row sense
    foreach group {signed crossings} {
        set cells {}
        foreach values $runs {
            if {$sense eq "spread"} {
                set low [pick $values $row $group least]
                set high [pick $values $row $group greatest]
                lappend cells [expr {$low eq "" ? "not run" : "[show $low] to [show $high]"}]
            } else {
                lappend cells [show [pick $values $row $group $sense]]
            }
        }
        set first [corners [lindex $runs 0] $row $group]
        set second [corners [lindex $runs 1] $row $group]
        if {[llength $first] == 0 && [llength $second] == 0} { continue }
        foreach corner [concat $first $second] {
            if {$corner ni $first || $corner ni $second} {
                set item "$row at $corner"
                if {$item ni $missing} { lappend missing $item }
            }
        }
        set count [llength [lsort -unique [concat $first $second]]]
        puts "| $label | $group ($count) | [join $cells { | }] |"
    }
}

# quiescent current where both runs have it
if {[dict exists [lindex $runs 0] quiescent] && [dict exists [lindex $runs 1] quiescent]} {
    set cells {}
    foreach values $runs {
        set low [pick $values quiescent signed least]
        set high [pick $values quiescent signed greatest]
        lappend cells "[show $low] to [show $high]"
    }
    puts "| quiescent current, load excluded (uA) | tt | [join $cells { | }] |"
}

if {[llength $missing] > 0} {
    puts ""
    puts "In one run only, so left out of the other's column: [join $missing {, }]."
}
