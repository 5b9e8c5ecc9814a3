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

# KLayout deck items, as {counted N chip M}
proc deck_violations {lyrdb} {
    if {![regexp {<report-database>.*</items>\s*</report-database>\s*$} $lyrdb]} {
        error "the DRC report is not a whole report database"
    }
    set rules [regexp -all -inline {<name>([^<]*)</name>\s*<description>([^<]*)</description>} $lyrdb]
    if {[llength $rules] == 0} {
        error "the DRC report names no rules"
    }

    # Global density and 800 um window coverage are rules of the whole chip, whose fill
    # (Activ and GatPoly included) is drawn at the top level. This block leaves them there.
    set chip {}
    foreach {match name description} $rules {
        if {[regexp -nocase {global|chip area} $description]} {
            lappend chip $name
        }
    }

    set counted 0
    set left 0
    foreach {match rule} [regexp -all -inline {<category>'?([^<']*)'?</category>} $lyrdb] {
        if {$rule in $chip} {
            incr left
        } else {
            incr counted
        }
    }
    return [dict create counted $counted chip $left]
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
    return [dict create violations $violations chip [dict get $deck chip] \
                setup [dict get $slacks setup] hold [dict get $slacks hold]]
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

    puts "flow: $::design on $::platform, slow and fast corners, [expr {[clock seconds] - $start}] s, in $work"
    if {[dict get $figures chip] > 0} {
        puts "note: [dict get $figures chip] items of global density rules left to the chip's fill"
    }
    puts "violations = [dict get $figures violations]"
    puts "setup_slack_ns = [dict get $figures setup]"
    puts "hold_slack_ns = [dict get $figures hold]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
