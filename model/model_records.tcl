#!/usr/bin/env tclsh
# usage: tclsh model/model_records.tcl psrr PARAMS SWEEP OUTDIR
#        tclsh model/model_records.tcl screen PARAMS SAMPLES CORNER OUTDIR [DIES]
# PARAMS is the model.params of a model bench run at CORNER; SWEEP the psrr.dat that the
# psrr bench writes at that corner; SAMPLES the out folder of a mismatch run of the
# ea_block bench (signoff/ea.toml), whose offsets set the sigma.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model model_measure.tcl]
source [file join $root model model_params.tcl]

proc compile {directory} {
    global root
    file mkdir $directory
    set vvp [file join $directory model.vvp]
    if {[catch {exec iverilog -g2012 -o $vvp [file join $root model polrail.sv] \
            [file join $root model model_tb.sv] 2>@1} message]} {
        error "iverilog failed: $message"
    }
    return $vvp
}

proc simulate {vvp arguments} {
    set plusargs {}
    dict for {key value} $arguments {
        lappend plusargs +$key=$value
    }
    if {[catch {exec vvp -n $vvp {*}$plusargs 2>@1} text] || [regexp -nocase {fatal|error} $text]} {
        error "model run failed: $text"
    }
}

# supply rejection of the transistors from the psrr bench's sweep, and the model's
# beside it as a check of the model: 10 mV on vin at 10 mA, over frequency
proc psrr {params_path sweep directory} {
    set transistors [measure::read_columns $sweep 2 10]
    set params [params::read $params_path]
    set vdd [dict get $params vdd_char]
    set vvp [compile $directory]
    set amplitude 0.01
    puts "| frequency | transistors (extracted core) | model | model less transistors |"
    puts "|---|---|---|---|"
    foreach frequency {1e4 3e4 1e5 3e5 1e6 3e6 1e7} {
        set period_ns [expr {1e9 / $frequency}]
        set step [expr {min(1.0, $period_ns / 2000.0)}]
        set wave [file join $directory psrr_[format %g $frequency].txt]
        simulate $vvp [dict create run psrr params $params_path out $wave vdd $vdd \
            frequency $frequency amplitude $amplitude step $step sample [expr {$period_ns / 200.0}]]
        set samples [measure::read_columns $wave 5]
        set from [lindex $samples 0 0]
        set to [expr {$from + 4.0 * $period_ns}]
        set out [measure::tone $samples 1 [expr {$frequency * 1e-9}] $from $to]
        if {$out <= 0.0} {
            error "no output tone at $frequency Hz"
        }
        set model [expr {20.0 * log10($amplitude / $out)}]
        set reference [measure::log_at $transistors $frequency]
        puts [format "| %s Hz | %.1f dB | %.1f dB | %+.1f dB |" $frequency $reference $model [expr {$model - $reference}]]
    }
}

# dies with offsets of the transistor samples' sigma: each die's test-mode read against
# its drawn offset, and the read times two against the closed-loop error
proc screen {params_path samples corner directory dies} {
    set logs [glob -nocomplain [file join $samples spec ea_block ${corner}_sample_* run.log]]
    if {[llength $logs] < 10} {
        error "fewer than ten mismatch samples under $samples"
    }
    set values {}
    foreach log $logs {
        set handle [open $log]
        lappend values [measure::sample_offset [read $handle]]
        close $handle
    }
    set count [llength $values]
    lassign [measure::spread $values] mean sigma
    set params [params::read $params_path]
    set vvp [compile $directory]
    set result [file join $directory screen.txt]
    simulate $vvp [dict create run screen params $params_path out $result \
        vdd [dict get $params vdd_char] dies $dies seed 1 sigma_mv $sigma step 1.0]
    set rows [measure::read_columns $result 5]
    if {[llength $rows] != $dies} {
        error "the screen gave [llength $rows] dies of $dies"
    }
    set summary [measure::screen $rows]
    puts "| figure | value |"
    puts "|---|---|"
    puts [format "| offset of %d transistor samples at 0.6 V, mean and sigma | %.3f mV, %.3f mV |" $count $mean $sigma]
    puts [format "| dies | %d |" [dict get $summary dies]]
    puts [format "| sigma of the read | %.3f mV |" [dict get $summary read_sigma_mv]]
    puts [format "| worst read less the drawn offset, sign turned | %.3f mV (die %d) |" [dict get $summary transfer_mv] [dict get $summary transfer_die]]
    puts [format "| worst 2 x read less output error | %.3f mV (die %d) |" [dict get $summary worst_mv] [dict get $summary worst_die]]
}

set command [lindex $argv 0]
if {[catch {
    switch -- $command {
        psrr {
            lassign [lrange $argv 1 end] params_path sweep directory
            psrr $params_path $sweep $directory
        }
        screen {
            lassign [lrange $argv 1 end] params_path samples corner directory dies
            if {$dies eq ""} {
                set dies 1000
            }
            screen $params_path $samples $corner $directory $dies
        }
        default {
            error "usage: model_records.tcl psrr|screen ..."
        }
    }
} message]} {
    puts stderr "model_records: $message"
    exit 1
}
