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

# compile and run one testbench, then give its figure
proc simulate {top name sources includes work plusargs} {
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
        if {[string match FAIL* $line] || [string match UNKNOWN* $line]} {
            puts stderr $line
        }
    }
    return [figure $text $name]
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
        -params {lappend plusargs +params=[file normalize $value]}
        -work {set work [file normalize $value]}
        default {
            puts stderr "usage: run.tcl ?-model FILE? ?-params FILE? ?-work DIR?"
            exit 2
        }
    }
}
file mkdir $work

set logic [file join $root rtl polrail_tm.sv]
set status 0
foreach {top name} {tb_logic bench_failures tb_reset reset_unknowns} {
    set sources [list $logic $model [file join $here $top.sv]]
    if {[catch {simulate $top $name $sources [list [file dirname $model]] $work $plusargs} value]} {
        puts stderr "$top: $value"
        set status 1
    } else {
        puts "$name = $value"
    }
}
exit $status
