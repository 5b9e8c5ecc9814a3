#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set cases [file join $root tests cases]
set runner [file join $here run.tcl]
set passed 0
set failed 0

proc outcome {ok name problem} {
    if {$ok} {
        incr ::passed
    } else {
        incr ::failed
        puts "FAIL $name: $problem"
    }
}

# figure lines: "# expect NAME VALUE" or "# expect-fail NAME" in each case
foreach path [lsort [glob -directory $cases logic_*.txt]] {
    set name [file rootname [file tail $path]]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set stated 0
    foreach line [split $text \n] {
        if {[regexp {^#\s*expect\s+(\w+)\s+(\S+)} $line -> figure value]} {
            incr stated
            if {[catch {exec tclsh $runner -parse $figure $path 2>@1} output]} {
                outcome 0 $name "$figure refused: $output"
            } else {
                outcome [expr {$output eq "$figure = $value"}] $name "$figure read as '$output', not $value"
            }
        } elseif {[regexp {^#\s*expect-fail\s+(\w+)} $line -> figure]} {
            incr stated
            set refused [catch {exec tclsh $runner -parse $figure $path 2>@1} output]
            outcome $refused $name "$figure accepted as '$output'"
        }
    }
    outcome [expr {$stated > 0}] $name "the case states no expectation"
}

# models that do not compile or stop early: no figure, and a non-zero exit
foreach model {logic_model_syntax logic_model_fatal} {
    set work [file join $root build logic-tests $model]
    file mkdir $work
    set refused [catch {
        exec tclsh $runner -model [file join $cases $model.sv] -work $work 2>/dev/null
    } output]
    if {!$refused} {
        outcome 0 $model "the runner exited 0"
    } elseif {[lindex $::errorCode 0] ne "CHILDSTATUS"} {
        outcome 0 $model "the runner did not run: $output"
    } else {
        set printed [regexp -line {^\s*\w+\s*=} $output]
        outcome [expr {!$printed}] $model "a figure was printed: $output"
    }
}

# a logic whose reset leaves tm set: known outputs, but not clear
set work [file join $root build logic-tests logic_reset_sets_tm]
file mkdir $work
if {[catch {
    exec tclsh $runner -logic [file join $cases logic_reset_sets_tm.sv] -top tb_reset -work $work 2>/dev/null
} output]} {
    outcome 0 logic_reset_sets_tm "the runner failed: $output"
} else {
    set clear [regexp -line {^reset_not_clear = ([0-9]+)$} $output -> count]
    outcome [expr {$clear && $count > 0}] logic_reset_sets_tm "tm set after reset not counted: $output"
    set known [regexp -line {^reset_unknowns = 0$} $output]
    outcome $known logic_reset_sets_tm "unknowns counted: $output"
}

# the same test on the project's logic counts nothing
set work [file join $root build logic-tests logic_reset_clear]
file mkdir $work
if {[catch {exec tclsh $runner -top tb_reset -work $work 2>/dev/null} output]} {
    outcome 0 logic_reset_clear "the runner failed: $output"
} else {
    outcome [regexp -line {^reset_not_clear = 0$} $output] logic_reset_clear "read $output"
}

puts "logic runner: $passed passed, $failed failed"
exit [expr {$failed != 0}]
