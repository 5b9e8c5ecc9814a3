#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]

# the one line "NAME = N" (N a count) in a simulation's output, or an error
proc figure {text name} {
    set values {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp {^(\w+)\s*=} $line -> found] || $found ne $name} continue
        if {![regexp "^$name = (\[0-9\]+)\$" $line -> value]} {
            error "garbled figure line: $line"
        }
        lappend values [scan $value %d]
    }
    if {[llength $values] == 0} {
        error "no $name line"
    }
    if {[llength $values] > 1} {
        error "$name printed [llength $values] times"
    }
    return [lindex $values 0]
}

proc run {command log} {
    if {[catch {exec {*}$command >& $log} message]} {
        set handle [open $log]
        set text [string range [read $handle] 0 3999]
        close $handle
        error "[lindex $command 0] failed ($message):\n$text"
    }
}

# compile and run one testbench, then give its figures
proc simulate {top names sources includes work plusargs} {
    set image [file join $work $top.vvp]
    file delete $image [file join $work $top.log]
    set flags {}
    foreach folder $includes {
        lappend flags -I$folder
    }
    run [list iverilog -g2012 -Wall {*}$flags -s $top -o $image {*}$sources] [file join $work $top.compile.log]
    set log [file join $work $top.log]
    run [list vvp -n $image {*}$plusargs] $log
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[string match FAIL* $line] || [string match UNKNOWN* $line] || [string match {NOT CLEAR*} $line]} {
            puts stderr $line
        }
    }
    set values {}
    foreach name $names {
        lappend values [figure $text $name]
    }
    return $values
}

if {[lindex $argv 0] eq "-parse"} {
    if {[llength $argv] != 3} {
        puts stderr "usage: run.tcl -parse NAME FILE"
        exit 2
    }
    lassign $argv -> name path
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {figure $text $name} value]} {
        puts stderr $value
        exit 1
    }
    puts "$name = $value"
    exit 0
}

set model [file join $root model polrail.sv]
set logic [list [file join $root rtl polrail_tm.sv]]
set given_logic {}
set tops {}
set plusargs {}
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build logic]
}
if {[llength $argv] % 2} {
    set argv -usage
}
foreach {option value} $argv {
    switch -- $option {
        -model {set model [file normalize $value]}
        -logic {lappend given_logic [file normalize $value]}
        -top {lappend tops $value}
        -params {lappend plusargs +params=[file normalize $value]}
        -work {set work [file normalize $value]}
        default {
            puts stderr "usage: run.tcl ?-model FILE? ?-logic FILE?... ?-top tb_logic|tb_reset?... ?-params FILE? ?-work DIR?"
            exit 2
        }
    }
}
file mkdir $work

# the routed netlist and its cell models stand in for the RTL with -logic
if {[llength $given_logic]} {
    set logic $given_logic
}
set figures {tb_logic bench_failures tb_reset {reset_unknowns reset_not_clear}}
if {[llength $tops] == 0} {
    set tops [dict keys $figures]
}
set status 0
foreach top $tops {
    if {![dict exists $figures $top]} {
        puts stderr "no testbench $top"
        exit 2
    }
    set sources [list {*}$logic $model [file join $here $top.sv]]
    if {[catch {simulate $top [dict get $figures $top] $sources [list [file dirname $model]] $work $plusargs} values]} {
        puts stderr "$top: $values"
        set status 1
    } else {
        foreach name [dict get $figures $top] value $values {
            puts "$name = $value"
        }
    }
}
exit $status
