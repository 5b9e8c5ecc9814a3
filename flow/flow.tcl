#!/usr/bin/env tclsh
# Works in $SIGNOFF_DIR under signoff, else in build/flow.

set root [file dirname [file dirname [file normalize [info script]]]]
set platform ihp-sg13g2
set design polrail_tm

# tracks on the cell grid, and a lighter layer adjustment
set tracks {foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
}
set fastroute {set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
}

proc read_text {path} {
    if {![file isfile $path]} {
        error "no report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# last count of the detailed router and of the antenna check
proc route_violations {log} {
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.} $log]
    if {[llength $counts] == 0} {
        error "the route log holds no violation count"
    }
    return [lindex $counts end]
}

proc antenna_violations {log} {
    set counts [regexp -all -inline -line {^\[INFO ANT-0002\] Found (\d+) net violations\.} $log]
    if {[llength $counts] == 0} {
        error "the route log holds no antenna check"
    }
    return [lindex $counts end]
}

# The kit deck's density rules, by name as the flow's deck reports them. Global density
# and 800 um window coverage are rules of the whole chip, whose fill (Activ and GatPoly
# included) is drawn at the top level; this block leaves them there.
set density_rules {
    AFil.g/g1 AFil.g2/g3 GFil.g
    M1.j/k M2.j/k M3.j/k M4.j/k M5.j/k
    M1Fil.h/k M2Fil.h/k M3Fil.h/k M4Fil.h/k M5Fil.h/k
    TM1.c/d TM2.c/d
}

# KLayout deck items, as {counted N density M}
proc deck_violations {lyrdb} {
    if {![regexp {<report-database>.*</items>\s*</report-database>\s*$} $lyrdb]} {
        error "the DRC report is not a whole report database"
    }
    if {![regexp {<categories>\s*<category>\s*<name>} $lyrdb]} {
        error "the DRC report names no rules"
    }

    set counted 0
    set density 0
    foreach {match rule} [regexp -all -inline {<category>'?([^<']*)'?</category>} $lyrdb] {
        if {$rule in $::density_rules} {
            incr density
        } else {
            incr counted
        }
    }
    return [dict create counted $counted density $density]
}

# worst path slack of the final report's max and min checks, each path at slow or fast
proc worst_slacks {report} {
    set worst [dict create max {} min {}]
    set section {}
    set corner {}
    foreach line [split $report \n] {
        if {[regexp {^=+$} $line]} {
            set section {}
        } elseif {[regexp {^finish report_checks -path_delay (max|min)( reg to reg)?\s*$} $line -> section]} {
            set corner {}
        } elseif {$section eq {}} {
            continue
        } elseif {[regexp {^Corner: (\S+)} $line -> corner]} {
            continue
        } elseif {[regexp {slack \((MET|VIOLATED)\)} $line]} {
            if {![regexp {^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> slack]} {
                error "unreadable slack: $line"
            }
            if {$corner ni {slow fast}} {
                error "a $section path names no corner of slow and fast"
            }
            set held [dict get $worst $section]
            if {$held eq {} || $slack < $held} {
                dict set worst $section $slack
            }
            set corner {}
        }
    }
    foreach {section check} {max setup min hold} {
        if {[dict get $worst $section] eq {}} {
            error "the final report holds no $check path"
        }
    }
    return [dict create setup [dict get $worst max] hold [dict get $worst min]]
}

proc read_figures {work} {
    set tail [list $::platform $::design base]
    set reports [file join $work reports {*}$tail]
    set logs [file join $work logs {*}$tail]

    set route [read_text [file join $logs 5_2_route.log]]
    set deck [deck_violations [read_text [file join $reports 6_drc.lyrdb]]]
    set slacks [worst_slacks [read_text [file join $reports 6_finish.rpt]]]

    set violations [expr {[route_violations $route] + [antenna_violations $route]
                          + [dict get $deck counted]}]
    return [dict create violations $violations density [dict get $deck density] \
                setup [dict get $slacks setup] hold [dict get $slacks hold]]
}

# failures of the logic's unit test, from its closing line
proc unit_failures {text} {
    set lines [regexp -all -inline -line {^\s*\d+ passed, \d+ failed\s*$} $text]
    if {[llength $lines] != 1} {
        error "the unit test printed [llength $lines] closing lines"
    }
    regexp {(\d+) failed} [lindex $lines 0] -> failed
    return [scan $failed %d]
}

# unknown and not-clear outputs of the reset test, added
proc reset_failures {text} {
    set total 0
    foreach name {reset_unknowns reset_not_clear} {
        set values [regexp -all -inline -line "^$name = (\\S*)\\s*\$" $text]
        if {[llength $values] != 2} {
            error "the reset test printed $name [expr {[llength $values] / 2}] times"
        }
        set value [lindex $values 1]
        if {![string is digit -strict $value]} {
            error "unreadable $name: $value"
        }
        incr total [scan $value %d]
    }
    return $total
}

# the unit test and the reset test on the routed netlist with the kit's cell models
proc netlist_tests {work} {
    global root
    set netlist [file join $work results $::platform $::design base 6_final.v]
    if {![file isfile $netlist]} {
        error "no routed netlist $netlist"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set cells [list [file join $models sg13g2_stdcell.v] [file join $models sg13g2_udp.v]]
    set tests [file join $work netlist]
    file mkdir $tests

    set image [file join $tests tb_polrail_tm.vvp]
    if {[catch {exec iverilog -g2012 -o $image {*}$cells $netlist \
                    [file join $root tests rtl tb_polrail_tm.sv] 2>@1} message]} {
        error "the unit test on the netlist does not compile: $message"
    }
    # the unit test stops with an error when a check fails, after its closing line
    catch {exec vvp -n $image 2>@1} unit

    set arguments {}
    foreach file [list {*}$cells $netlist] {
        lappend arguments -logic $file
    }
    catch {exec tclsh [file join $root tests logic run.tcl] {*}$arguments -top tb_reset \
               -work $tests 2>@1} reset
    return [dict create unit [unit_failures $unit] reset [reset_failures $reset]]
}

proc run_flow {work} {
    global root tracks fastroute
    if {![info exists ::env(FLOW_HOME)] || ![file isfile [file join $::env(FLOW_HOME) Makefile]]} {
        error "FLOW_HOME names no OpenROAD flow"
    }
    set cores 2
    if {[info exists ::env(NUM_CORES)]} {
        set cores $::env(NUM_CORES)
    }

    # fresh outputs, so that no report of an earlier run is read
    foreach folder {results logs reports objects} {
        file delete -force [file join $work $folder]
    }
    set inputs [file join $work design]
    file mkdir $inputs
    file copy -force [file join $root rtl polrail_tm.sv] [file join $root flow config.mk] \
        [file join $root flow constraint.sdc] $inputs
    foreach {name text} [list tracks.tcl $tracks fastroute.tcl $fastroute] {
        set handle [open [file join $inputs $name] w]
        puts -nonewline $handle $text
        close $handle
    }

    set log [file join $work flow.log]
    set command [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $inputs config.mk] \
                     WORK_HOME=$work NUM_CORES=$cores finish drc]
    if {[catch {exec {*}$command >& $log}]} {
        error "the flow failed, see $log"
    }
}

proc main {} {
    global root
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set work [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build flow]
    }
    file mkdir $work

    set start [clock seconds]
    run_flow $work
    set figures [read_figures $work]
    set tests [netlist_tests $work]

    puts "flow: $::design on $::platform, slow and fast corners, [expr {[clock seconds] - $start}] s, in $work"
    puts "violations = [dict get $figures violations]"
    puts "density_items = [dict get $figures density]"
    puts "setup_slack_ns = [dict get $figures setup]"
    puts "hold_slack_ns = [dict get $figures hold]"
    puts "netlist_unit_failures = [dict get $tests unit]"
    puts "netlist_reset_failures = [dict get $tests reset]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
