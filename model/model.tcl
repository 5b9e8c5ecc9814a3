#!/usr/bin/env tclsh
# usage: tclsh model/model.tcl                   a signoff command bench, one corner, in the
#                                                range of SIGNOFF_VSEL (1 selects 0.90 V)
#        tclsh model/model.tcl -typical PARAMS   writes PARAMS into the model's defaults

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model model_measure.tcl]
source [file join $root model model_params.tcl]

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# one ngspice run of a deck body on the signoff header and netlist
proc spice {directory name title body parameters} {
    set deck [file join $directory $name.sp]
    set handle [open $deck w]
    puts $handle "polrail model: $title"

    # KLU takes a third off the characterisation, whose many operating points dominate
    # it; no deck here runs .noise, which KLU breaks
    puts $handle ".options klu"
    puts $handle ".include \"[setting SIGNOFF_HEADER]\""
    puts $handle ".include \"[setting SIGNOFF_NETLIST]\""
    dict for {key value} $parameters {
        puts $handle ".param $key=$value"
    }
    puts $handle ".include \"$body\""
    puts $handle ".end"
    close $handle
    set log [file join $directory $name.log]
    set notes [file join $directory $name.err]
    set here [pwd]
    cd $directory
    set status [catch {exec ngspice -b $deck > $log 2> $notes} message]
    cd $here
    set handle [open $log]
    set text [read $handle]
    close $handle
    set handle [open $notes]
    set note_text [read $handle]
    close $handle
    if {$status} {
        error "ngspice $name failed: $message"
    }
    foreach line [split "$text\n$note_text" \n] {
        if {[regexp -nocase {^\s*error|simulation interrupted|aborted|timestep too small} $line]} {
            error "ngspice $name: $line"
        }
    }
    return $text
}

proc model_run {directory vvp arguments} {
    set log [file join $directory model_[dict get $arguments run].log]
    set plusargs {}
    dict for {key value} $arguments {
        lappend plusargs +$key=$value
    }
    if {[catch {exec vvp -n $vvp {*}$plusargs >& $log} message]} {
        error "model run [dict get $arguments run] failed: $message"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -nocase {fatal|error} $text]} {
        error "model run [dict get $arguments run]: $text"
    }
}

proc main {} {
    global root
    set directory [setting SIGNOFF_DIR]
    set vdd [setting SIGNOFF_VDD]
    set range [params::range [expr {[info exists ::env(SIGNOFF_VSEL)] ? $::env(SIGNOFF_VSEL) : ""}]]
    set target [params::target $range]
    file mkdir $directory

    # transistor step: the reference figures and the 1 mA levels
    set text [spice $directory step "transistor step" [file join $root model model_step.inc] [dict create vsel $range]]
    set reference [measure::figure $text undershoot_mv]
    set reference_settle [measure::figure $text settle_us]
    set reference_fast [measure::figure $text undershoot_1ns_mv]
    set levels [measure::echoed_op $text]
    foreach name {vout g n1 vbp} {
        if {![dict exists $levels $name]} {
            error "the step run gave no level $name"
        }
    }

    # transistor power-up from rest
    set text [spice $directory power "transistor power-up" [file join $root model model_power.inc] [dict create vsel $range]]
    set reference_peak [measure::figure $text power_peak_v]

    # open-loop characterisation at those levels, and the pass device alone
    set operating [dict create vsel $range vout_op [dict get $levels vout] g_op [dict get $levels g] \
        n1_op [dict get $levels n1] vbp_op [dict get $levels vbp]]
    set text [spice $directory char "characterisation" [file join $root model model_char.inc] $operating]
    set pass_text [spice $directory pass "pass device" [file join $root model model_pass.inc] $operating]
    set params [params::characterise $directory $text $pass_text $levels $vdd $range]
    params::write $params [file join $directory model.params]

    # the model's own steps, test-mode read and power-up
    set vvp [file join $directory model.vvp]
    if {[catch {exec iverilog -g2012 -o $vvp [file join $root model polrail.sv] \
            [file join $root model model_tb.sv] 2>@1} message]} {
        error "iverilog failed: $message"
    }
    set parameters [file join $directory model.params]
    set wave [file join $directory model_step.txt]
    model_run $directory $vvp [dict create run step params $parameters out $wave vdd $vdd vsel $range]
    set rows [measure::read_columns $wave 5]
    set step [measure::step_response $rows 3000.0 5000.0]
    if {[dict get $step drift_mv] >= 0.5} {
        error "the model had not settled before the step: [dict get $step drift_mv] mV"
    }
    set v_normal [measure::window_mean $rows 1 2500.0 3000.0]
    set v_sense [measure::window_mean $rows 2 9500.0 10000.0]

    set wave [file join $directory model_fast.txt]
    model_run $directory $vvp [dict create run fast params $parameters out $wave vdd $vdd vsel $range sample 0.1]
    set fast [measure::step_response [measure::read_columns $wave 5] 3000.0 3400.0]
    if {[dict get $fast drift_mv] >= 0.5} {
        error "the model had not settled before the 1 ns step: [dict get $fast drift_mv] mV"
    }

    set wave [file join $directory model_power.txt]
    model_run $directory $vvp [dict create run power params $parameters out $wave vdd $vdd vsel $range \
        ramp 1000 rload [expr {$target / 1e-3}] until 10000 step 0.5 sample 2]
    set power [measure::read_columns $wave 5]
    set peak [measure::peak $power 1]
    if {[measure::window_mean $power 1 9500.0 10000.0] < $target - 0.1} {
        error "the model did not start"
    }

    set undershoot [dict get $step undershoot_mv]
    set undershoot_fast [dict get $fast undershoot_mv]
    puts [format "undershoot_mv = %.3f" $undershoot]
    puts [format "transistor_undershoot_mv = %.3f" $reference]
    puts [format "undershoot_err_mv = %.3f" [expr {abs($undershoot - $reference)}]]
    puts [format "undershoot_1ns_mv = %.3f" $undershoot_fast]
    puts [format "transistor_undershoot_1ns_mv = %.3f" $reference_fast]
    puts [format "undershoot_1ns_err_mv = %.3f" [expr {abs($undershoot_fast - $reference_fast)}]]
    puts [format "peak_v = %.4f" $peak]
    puts [format "transistor_peak_v = %.4f" $reference_peak]
    puts [format "peak_err_mv = %.3f" [expr {abs($peak - $reference_peak) * 1000.0}]]
    puts [format "settle_us = %.4f" [dict get $step settle_us]]
    puts [format "transistor_settle_us = %.4f" $reference_settle]
    puts [format "sense_offset_mv = %.4f" [expr {($v_sense - $target) * 1000.0}]]
    puts [format "normal_error_mv = %.4f" [expr {($v_normal - $target) * 1000.0}]]
    params::report $params
}

if {[lindex $argv 0] eq "-typical"} {
    params::install [params::read [lindex $argv 1]] [file join $root model polrail.sv]
    exit 0
}
if {[catch main message]} {
    puts stderr "model: $message"
    exit 1
}
