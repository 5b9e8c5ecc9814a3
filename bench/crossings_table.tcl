#!/usr/bin/env tclsh
# Markdown tables of one signoff sim's spec/values.csv: a line a row, a column a corner,
# each cell the least and greatest value at that corner (samples and swept parameters).
# Usage: tclsh bench/crossings_table.tcl VALUES.CSV [COLUMNS]

proc fail {message} {
    puts stderr "crossings_table: $message"
    exit 1
}

source [file join [file dirname [file normalize [info script]]] values_csv.tcl]

lassign $argv path columns
if {$columns eq ""} { set columns 8 }

set rows {}
set least [dict create]
set most [dict create]
set units [dict create]
set corners {}
foreach line [value_lines $path] {
    set fields [fields $line]
    if {[llength $fields] != 5} { fail "$path: unparsed line: $line" }
    lassign $fields row where value unit
    if {![string is double -strict $value]} { fail "$path: no number in: $line" }
    set corner [lindex [split $where " "] 0]
    if {$corner eq ""} { fail "$path: no corner in: $line" }
    if {$row ni $rows} { lappend rows $row }
    if {$corner ni $corners} { lappend corners $corner }
    dict set units $row $unit
    set key [list $row $corner]
    if {![dict exists $least $key] || $value < [dict get $least $key]} { dict set least $key $value }
    if {![dict exists $most $key] || $value > [dict get $most $key]} { dict set most $key $value }
}
if {[llength $rows] == 0} { fail "$path: no values" }

proc cell {key} {
    global least most
    if {![dict exists $least $key]} { return "" }
    set low [format %.5g [dict get $least $key]]
    set high [format %.5g [dict get $most $key]]
    if {$low eq $high} { return $low }
    return "$low to $high"
}

for {set first 0} {$first < [llength $corners]} {incr first $columns} {
    set group [lrange $corners $first [expr {$first + $columns - 1}]]
    puts "| row | unit | [join $group { | }] |"
    puts "|---|---|[string repeat ---| [llength $group]]"
    foreach row $rows {
        set cells {}
        foreach corner $group { lappend cells [cell [list $row $corner]] }
        puts "| $row | [dict get $units $row] | [join $cells { | }] |"
    }
    puts ""
}
