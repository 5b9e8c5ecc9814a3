#!/usr/bin/env tclsh
# Writes doc/datasheet.md and doc/plot_*.png from a whole signoff run.
# An argument names the run's folder in place of build/signoff/polrail.

package require json
package require csv
package require sha256

set root [file dirname [file dirname [file normalize [info script]]]]
set run [file join $root build signoff polrail]
if {$argc > 0} {
    set run [file normalize [lindex $argv 0]]
}
set spec [file join $run spec]
set doc [file join $root doc]
set generator doc/datasheet.tcl

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc relative {path} {
    set prefix $::root/
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

# configuration

proc toml_value {text} {
    if {[regexp {^"((?:[^"\\]|\\.)*)"} $text -> string]} {
        return $string
    }
    if {[regexp {^([-+0-9.eE]+|true|false)(\s|#|$)} $text -> atom]} {
        return $atom
    }
    return [string trim [lindex [split $text #] 0]]
}

# the [[kind]] tables of one file, in order, each as a dict of its keys
proc toml_tables {path kind} {
    set tables {}
    set inside 0
    set current {}
    foreach line [split [read_file $path] \n] {
        set line [string trim $line]
        if {[regexp {^\[\[?([\w.]+)\]\]?} $line -> name]} {
            if {$inside} {
                lappend tables $current
            }
            set inside [expr {$name eq $kind && [string match {\[\[*} $line]}]
            set current {}
        } elseif {$inside && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            dict set current $key [toml_value $value]
        }
    }
    if {$inside} {
        lappend tables $current
    }
    return $tables
}

proc configuration {kind} {
    set own [file join $::root signoff polrail.toml]
    set tables {}
    foreach line [split [read_file $own] \n] {
        if {[regexp {^include\s*=\s*"([^"]+)"} $line -> included]} {
            lappend tables {*}[toml_tables [file join $::root $included] $kind]
        }
    }
    lappend tables {*}[toml_tables $own $kind]
    return $tables
}

# run

proc read_values {path} {
    set lines [split [string trim [read_file $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the columns of values.csv"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        lassign [csv::split $line] row where value unit netlist
        dict lappend values $row [list $where $value $unit $netlist]
    }
    return $values
}

proc corner_of {where} {
    return [string trimright [lindex [split $where] 0] ,]
}

# cells of a bench's runs, from the header of a run's cells.spice
proc bench_cells {bench} {
    set extracted {}
    set schematic {}
    foreach folder [lsort [glob -nocomplain -type d [file join $::spec $bench *]]] {
        set path [file join $folder cells.spice]
        if {![file isfile $path]} {
            continue
        }
        foreach line [split [read_file $path] \n] {
            if {[regexp {^\* (\w+), extracted by Magic$} $line -> cell]} {
                lappend extracted $cell
            } elseif {[regexp {^\* (\w+)$} $line -> cell]} {
                lappend schematic $cell
            }
        }
        return [dict create found 1 extracted $extracted schematic $schematic]
    }
    return [dict create found 0 extracted {} schematic {}]
}

proc netlist_mark {bench fallback} {
    switch -- $bench {
        logic - model {
            return model
        }
        flow {
            return extracted
        }
    }
    set cells [bench_cells $bench]
    if {[llength [dict get $cells extracted]]} {
        return extracted
    }
    if {[dict get $cells found]} {
        return schematic
    }
    return "$fallback (values.csv, no run folder)"
}

proc number {value} {
    return [format %.5g $value]
}

proc limit_text {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    return [join $parts ", "]
}

proc within {row value} {
    if {[dict exists $row min] && $value < [dict get $row min]} {
        return 0
    }
    if {[dict exists $row max] && $value > [dict get $row max]} {
        return 0
    }
    return 1
}

proc range_text {numbers} {
    set low [number [tcl::mathfunc::min {*}$numbers]]
    set high [number [tcl::mathfunc::max {*}$numbers]]
    if {$low eq $high} {
        return $low
    }
    return "$low to $high"
}

proc status_text {row item numbers} {
    set stretch [expr {[dict exists $row stretch] && [dict get $row stretch] eq "true"}]
    if {[llength $numbers] == 0} {
        if {$item ne {} && [dict exists $item pending]} {
            return "pending: [dict get $item pending]"
        }
        return "not measured"
    }
    if {$item ne {}} {
        switch -- [dict get $item status] {
            pass {
                set text met
            }
            fail {
                set text "not met"
                if {[dict exists $item pending]} {
                    set text "not met, pending"
                }
            }
            default {
                set text [dict get $item status]
            }
        }
    } else {
        set met 1
        foreach value $numbers {
            if {![within $row $value]} {
                set met 0
            }
        }
        set text [expr {$met ? "met" : "missed"}]
    }
    if {$stretch} {
        append text " (stretch)"
    }
    return $text
}

# where the row is worst, from its item or, for a stretch row, from the check's notes
proc worst_at {name item notes} {
    set text {}
    if {$item ne {}} {
        set text [dict get $item text]
    } else {
        foreach note $notes {
            if {[string match "stretch row $name, *" $note]} {
                set text $note
            }
        }
    }
    if {[regexp {\) at ([^;]+)} $text -> where]} {
        return $where
    }
    return {}
}

# plots

set colours {tt #000000 ss_cold #1f5fbf ss_hot #c0392b ff_hot #2e8b57}

proc colour {corner} {
    if {[dict exists $::colours $corner]} {
        return [dict get $::colours $corner]
    }
    return #7f7f7f
}

proc gnuplot {name body} {
    set png [file join $::doc plot_$name.png]
    set script "set terminal pngcairo size 720,440 font 'DejaVu Sans,9'
set output '$png'
set grid lc rgb '#d9d9d9'
set key outside right top
set label 99 'made by $::generator' at screen 0.01,0.975 left font ',7' textcolor rgb '#7f7f7f'
$body
"
    exec -ignorestderr gnuplot << $script
    return [relative $png]
}

# one data file for each listed run folder that has it, as {corner path}
proc waveforms {bench file folders} {
    set found {}
    foreach {corner folder} $folders {
        set path [file join $::spec $bench $folder $file]
        if {[file isfile $path]} {
            lappend found $corner $path
        }
    }
    return $found
}

proc curves {found using style suffix} {
    set parts {}
    foreach {corner path} $found {
        lappend parts "'$path' using $using with lines lw 1.5 $style lc rgb '[colour $corner]' title '$corner$suffix' noenhanced"
    }
    return $parts
}

proc draw_plots {corners} {
    set plots {}
    set folders {}
    foreach corner $corners {
        lappend folders $corner $corner
    }

    # load step
    set found [waveforms step step.dat $folders]
    if {[llength $found]} {
        dict set plots step [gnuplot step "
set multiplot layout 1,2 title 'Output on a 1 to 10 mA load step and on its release, 10 ns edges'
set ylabel 'vout (V)'
set xlabel 'time after the step (ns)'
set xrange \[-20:200\]
unset key
plot [join [curves $found {(($1 - 8.5e-6) * 1e9):2} {} {}] ", \\\n     "]
set xlabel 'time after the release (ns)'
set key inside right top
unset ylabel
plot [join [curves $found {(($1 - 11e-6) * 1e9):2} {} {}] ", \\\n     "]
unset multiplot"]
    }

    # loop gain and phase
    set loads {}
    foreach corner $corners {
        lappend loads $corner ${corner}_iload_10m
    }
    set heavy [waveforms ac loop.dat $loads]
    set light [waveforms ac loop.dat [list tt tt_iload_1m]]
    if {[llength $heavy]} {
        set gain [concat [curves $heavy 1:2 {} ", 10 mA"] [curves $light 1:2 {dashtype 2} ", 1 mA"]]
        set phase [concat [curves $heavy 3:4 {} ", 10 mA"] [curves $light 3:4 {dashtype 2} ", 1 mA"]]
        dict set plots loop [gnuplot loop "
set multiplot layout 2,1 title 'Regulation-loop gain and phase'
set logscale x
set format x '10^{%L}'
set xrange \[1e4:1e9\]
set ylabel 'gain (dB)'
plot [join $gain ", \\\n     "]
set xlabel 'frequency (Hz)'
set ylabel 'phase (deg)'
plot [join $phase ", \\\n     "]
unset multiplot"]
    }

    # supply rejection
    set found [waveforms psrr psrr.dat $loads]
    if {[llength $found]} {
        dict set plots psrr [gnuplot psrr "
set title 'Supply rejection at 10 mA'
set logscale x
set xrange \[1e3:1e7\]
set format x '10^{%L}'
set xlabel 'frequency (Hz)'
set ylabel 'rejection (dB)'
set arrow from 1e5, graph 0 to 1e5, graph 1 nohead dashtype 2 lc rgb '#7f7f7f'
plot [join [curves $found 1:2 {} {}] ", \\\n     "]"]
    }

    # power-up
    set light {}
    set heavy {}
    foreach corner $corners {
        lappend light $corner ${corner}_rload_1.2k_tramp_1u
        lappend heavy $corner ${corner}_rload_120_tramp_1u
    }
    set light [waveforms startup startup.dat $light]
    set heavy [waveforms startup startup.dat $heavy]
    if {[llength $light] || [llength $heavy]} {
        set parts [concat [curves $light {($1 * 1e6):2} {} ", 1 mA"] \
                       [curves $heavy {($1 * 1e6):2} {dashtype 2} ", 10 mA"]]
        if {[dict exists $light tt]} {
            set vin [dict get $::supplies tt]
            lappend parts "'[dict get $light tt]' using (\$3 * 1e6):(\$4 * $vin) axes x1y2 with lines dashtype 3 lc rgb '#7f7f7f' title 'vin, tt'"
        }
        dict set plots startup [gnuplot startup "
set title 'Power-up on a 1 us vin ramp'
set xlabel 'time (us)'
set ylabel 'vout (V)'
set y2label 'vin (V)'
set xrange \[0:3\]
set yrange \[0:1.4\]
set y2range \[0:4.2\]
set y2tics
plot [join $parts ", \\\n     "]"]
    }

    # test-mode read
    set found [waveforms testmode testmode.dat [list tt tt]]
    if {[llength $found]} {
        set path [lindex $found 1]
        dict set plots testmode [gnuplot testmode "
set multiplot layout 2,1 title 'Test-mode entry, offset read and exit at tt, 1 mA'
set xrange \[5:16\]
set ylabel 'tm (V)'
set ytics 0,0.6,1.2
set yrange \[-0.1:1.4\]
set size 1,0.3
set origin 0,0.62
plot '$path' using (\$7 * 1e6):8 with lines lw 1.5 lc rgb '#000000' title 'tm'
set size 1,0.6
set origin 0,0
set xlabel 'time (us)'
set ylabel 'V'
set yrange \[1.16:1.26\]
plot '$path' using (\$1 * 1e6):2 with lines lw 1.5 lc rgb '#000000' title 'vout', \\
     '$path' using (\$3 * 1e6):4 with lines lw 1.5 lc rgb '#c0392b' title 'sense', \\
     '$path' using (\$5 * 1e6):6 with lines lw 1.5 dashtype 2 lc rgb '#1f5fbf' title 'force'
unset multiplot"]
    }
    return $plots
}

# the run's inputs against the tree
proc input_changes {report} {
    set changed {}
    set count 0
    if {![dict exists $report inputs]} {
        return [list 0 {}]
    }
    dict for {path digest} [dict get $report inputs] {
        incr count
        set local [file normalize [file join $::root $path]]
        if {![file isfile $local] || [sha2::sha256 -hex -file $local] ne $digest} {
            lappend changed $path
        }
    }
    return [list $count [lsort -unique $changed]]
}

# document

proc table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat {---|} [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

proc main {} {
    global run spec generator root
    foreach path [list [file join $spec values.csv] [file join $run report.json]] {
        if {![file isfile $path]} {
            error "no $path: run `signoff run signoff/polrail.toml` first"
        }
    }
    set values [read_values [file join $spec values.csv]]
    set report [json::json2dict [read_file [file join $run report.json]]]
    set items [dict create]
    foreach item [dict get $report checks spec items] {
        dict set items [dict get $item name] $item
    }
    set notes [dict get $report checks spec notes]
    set corners [configuration corner]
    set corner_names [lmap corner $corners {dict get $corner name}]

    # rows
    set analog {}
    set logic {}
    set marks [dict create]
    foreach row [configuration spec] {
        set name [dict get $row name]
        set bench [lindex [split [dict get $row figure] .] 0]
        set found [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
        set numbers [lmap value $found {lindex $value 1}]
        set typical {}
        foreach value $found {
            if {[corner_of [lindex $value 0]] eq "tt"} {
                lappend typical [lindex $value 1]
            }
        }
        set item [expr {[dict exists $items $name] ? [dict get $items $name] : {}}]
        set mark [netlist_mark $bench [expr {[llength $found] ? [lindex $found 0 3] : "-"}]]
        if {[llength $found] == 0} {
            set mark -
        }
        dict set marks $bench $mark
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : {}}]
        set about [expr {[dict exists $row about] ? [dict get $row about] : {}}]
        set status [status_text $row $item $numbers]
        if {$bench in {logic model flow}} {
            set value [expr {[llength $numbers] ? [range_text $numbers] : "-"}]
            lappend logic [list $name $about $value $unit [limit_text $row] $mark $bench $status]
        } else {
            set low [expr {[llength $numbers] ? [number [tcl::mathfunc::min {*}$numbers]] : "-"}]
            set high [expr {[llength $numbers] ? [number [tcl::mathfunc::max {*}$numbers]] : "-"}]
            set typ [expr {[llength $typical] ? [range_text $typical] : "-"}]
            lappend analog [list $name $about $low $typ $high $unit [limit_text $row] \
                                [worst_at $name $item $notes] $mark $bench $status]
        }
    }

    # operating range from the corners
    set vin [lmap corner $corners {dict get $corner vdd}]
    set temps [lmap corner $corners {dict get $corner temp}]
    set vcores {}
    set corner_rows {}
    lassign {- - -} typical_vin typical_vcore typical_temp
    foreach corner $corners {
        set vcore -
        if {[dict exists $corner params] && [regexp {vcore\s*=\s*([0-9.]+)} [dict get $corner params] -> vcore]} {
            lappend vcores $vcore
        }
        if {[dict get $corner name] eq "tt"} {
            set typical_vin [dict get $corner vdd]
            set typical_vcore $vcore
            set typical_temp [dict get $corner temp]
        }
        lappend corner_rows [list [dict get $corner name] [dict get $corner process] \
            [dict get $corner vdd] $vcore [dict get $corner temp] \
            "[dict get $corner res], [dict get $corner cap], [dict get $corner hbt]"]
    }

    set ::supplies [dict create]
    foreach corner $corners {
        dict set ::supplies [dict get $corner name] [dict get $corner vdd]
    }
    set plots [draw_plots $corner_names]
    lassign [input_changes $report] input_count changed
    set verdict [dict get $report verdict]
    set version [dict get $report version]
    set step [dict get [bench_cells step] extracted]
    set kept [dict get [bench_cells step] schematic]

    set md {}
    lappend md "# polrail: 1.20 V capless regulator for IHP SG13G2"
    lappend md ""
    lappend md "Written by $generator from [relative $spec]/values.csv and [relative $run]/report.json. Edit the script or rerun it, not this file."
    lappend md ""
    lappend md "polrail is a point-of-load linear regulator for the IHP SG13G2 process. It takes 3.0 to 3.6 V at vin and delivers 1.20 V at vout for a load of 1 to 10 mA. It needs no external capacitor: 50 pF of MIM capacitance on chip holds the output. An NMOS source follower carries the load current, and a two-stage Miller amplifier drives its gate so that vout is twice vref. The amplifier is lead-compensated by a triode MOS nulling resistor whose gate is biased from a replica of the second stage, so the compensation zero follows the loop's unity-gain frequency over process and temperature."
    lappend md ""
    lappend md "A keyed test mode turns the loop into a unity-gain buffer of the voltage at force. A tester then reads the amplifier's offset at sense, and with it the die's output error, in a few microseconds."
    lappend md ""
    lappend md "## Pins"
    lappend md ""
    lappend md [table {Pin Type Domain Function} {
        {vin supply vin {Input supply, 3.0 to 3.6 V}}
        {vss ground - {Ground of the regulator and its logic}}
        {vcore supply vcore {1.2 V core supply of the test-mode logic. The level shifter holds normal mode while it is absent}}
        {vout output vin {Regulated 1.20 V output, 1 to 10 mA}}
        {vref input vin {0.6 V reference, filtered on chip. vout is twice vref}}
        {force {test input} vin {In test mode, the amplifier's + input in place of vref. Drive 1.20 V from 1 kOhm or less}}
        {sense {test output} vin {In test mode, vout through 40 kOhm on chip, for a high-impedance tester input}}
        {tm input vcore {Test-mode request from the logic, active high}}
        {tm_b input vcore {Complement of tm}}
        {tck {logic input} vcore {Key clock, 10 MHz, rising edge}}
        {tdi {logic input} vcore {Key data, most significant bit first}}
        {rst_n {logic input} vcore {Asynchronous reset of the logic, active low. It ends test mode}}
    }]
    lappend md ""
    lappend md "## Operation"
    lappend md ""
    lappend md "In normal mode the divider closes the loop and vout settles at twice vref. On a load step the 50 pF on chip carries the output until the loop responds. The second stage's pull-up and an extra pull-down branch are coupled to vout, so they answer a droop or a rise at once, ahead of the first stage."
    lappend md ""
    lappend md "At power-up a soft start holds the amplifier's target at zero until the bias core runs and then ramps it, so the loop stays out of dropout while vin rises. While vcore is absent the level shifter holds every switch in normal mode, so the regulator runs without its logic."
    lappend md ""
    lappend md "The logic (rtl/polrail_tm.sv) enters test mode when the first 16 bits on tdi after rst_n rises equal the key 16'hB4E1, sampled on rising edges of tck. tm rises on the 16th edge. A wrong bit locks the logic out until the next reset, and clocks after the 16th change nothing. Asserting rst_n ends test mode at once."
    lappend md ""
    lappend md "In test mode the level shifter opens the divider and the reference path and then closes the test switches, break before make. fb follows vout, force drives the amplifier's + input, and sense is connected to vout. The offset is v(sense) - v(force), and the normal-mode output error is predicted as twice that offset."
    lappend md ""
    lappend md "## Operating conditions"
    lappend md ""
    lappend md [table {Parameter Min Typ Max Unit} [list \
        [list vin [tcl::mathfunc::min {*}$vin] $typical_vin [tcl::mathfunc::max {*}$vin] V] \
        [list vcore [tcl::mathfunc::min {*}$vcores] $typical_vcore [tcl::mathfunc::max {*}$vcores] V] \
        [list "load current" 1 - 10 mA] \
        [list vref - 0.6 - V] \
        [list temperature [tcl::mathfunc::min {*}$temps] $typical_temp [tcl::mathfunc::max {*}$temps] "deg C"] \
        [list "tck frequency" - 10 - MHz]]]
    lappend md ""
    lappend md "Every row is signed at these corners. res, cap and hbt name the kit's corners of resistors, MIM capacitors and bipolar devices."
    lappend md ""
    lappend md [table {Corner Process vin vcore {Temperature (deg C)} {res, cap, hbt}} $corner_rows]
    lappend md ""
    lappend md "## Electrical characteristics"
    lappend md ""
    set run_text "All figures come from one run of `signoff run signoff/polrail.toml` (signoff $version), whose verdict was SIGNOFF $verdict."
    if {$input_count == 0} {
        append run_text " The report lists no inputs, so the run cannot be matched to the tree."
    } elseif {[llength $changed] == 0} {
        append run_text " Its $input_count input files match the files now in the tree."
    } else {
        append run_text " [llength $changed] of its $input_count input files differ from the tree now: [join $changed {, }]."
    }
    lappend md $run_text
    lappend md ""
    lappend md "Min and max are taken over every corner, condition and mismatch sample of the row, and typ over those at tt."
    if {[llength $step]} {
        lappend md ""
        lappend md "Extracted means that [join [lrange $step 0 end-1] {, }] and [lindex $step end] were simulated from their layouts (Magic, wiring capacitance), and [join [lrange $kept 0 end-1] {, }] and [lindex $kept end] from their schematics. signoff's own table calls these rows schematic, because not every cell has a layout. Schematic means that every cell was simulated from its schematic."
    }
    lappend md ""
    lappend md [table {Row Parameter Min Typ Max Unit Limit {Worst at} Netlist Bench Status} $analog]
    lappend md ""
    lappend md "## Test-mode logic and model"
    lappend md ""
    lappend md "The logic is placed and routed by the stock OpenROAD flow (flow/flow.tcl) on the kit's 1.2 V core library, and timed at its slow (1.08 V, 125 deg C) and fast (1.32 V, -40 deg C) corners with a 5% derate. Its netlist mark is extracted because the flow times the routed layout with OpenRCX parasitics. The model rows compare the real-number model (model/) with the transistors, and the logic bench runs the logic against that model."
    lappend md ""
    lappend md [table {Row Parameter Value Unit Limit Netlist Bench Status} $logic]
    lappend md ""
    lappend md "## Typical characteristics"
    lappend md ""
    set captions {
        step {Load step. vout at each corner on a 1 to 10 mA step with 10 ns edges (left), and on the release to 1 mA 2.5 us later (right).}
        loop {Loop gain and phase at 10 mA at each corner, and at 1 mA at tt (dashed), from the error at the amplifier's inputs with the loop closed.}
        psrr {Supply rejection at 10 mA, -20 log of vout over vin. The limit applies at 100 kHz (dashed line).}
        startup {Power-up. vout on a 1 us vin ramp into 1.2 kOhm (1 mA, solid) and 120 Ohm (10 mA, dashed), with vin at tt (dotted, right axis). The soft start sets the pace, so the 10 mA curves lie under the 1 mA ones.}
        testmode {Test-mode read at tt. The key is clocked in from 6 us and tm rises on its 16th edge. sense then settles to vout, which follows force plus the offset. rst_n ends test mode at 12.5 us.}
    }
    set sources {step step.dat loop loop.dat psrr psrr.dat startup startup.dat testmode testmode.dat}
    dict for {name caption} $captions {
        if {[dict exists $plots $name]} {
            set png [file tail [dict get $plots $name]]
            lappend md "!\[$name\]($png)"
            lappend md ""
            lappend md $caption
        } else {
            set bench [expr {$name eq "loop" ? "ac" : $name}]
            lappend md "The $name plot is not drawn: no run folder under [relative $spec]/$bench holds [dict get $sources $name]."
        }
        lappend md ""
    }
    lappend md "## Layout"
    lappend md ""
    lappend md "The error amplifier, the bias block and the compensation network are drawn in Magic (layout/). The pass device, the divider, the switches and the level shifter are not drawn yet."
    lappend md ""
    foreach {cell caption} {ea "Error amplifier" bias "Bias block" comp "Compensation network"} {
        if {[file isfile [file join $::doc layout_$cell.png]]} {
            lappend md "!\[$cell\](layout_$cell.png)"
            lappend md ""
            lappend md "$caption ($cell)."
            lappend md ""
        }
    }
    lappend md "## Model records"
    lappend md ""
    if {[file isfile [file join $::doc model-records.md]]} {
        lappend md "The real-number model's records against the transistors are in \[model-records.md\](model-records.md)."
    } else {
        lappend md "The real-number model has no records yet (doc/model-records.md is not written)."
    }
    lappend md ""

    set handle [open [file join $::doc datasheet.md] w]
    puts -nonewline $handle [join $md \n]
    close $handle
    puts "wrote doc/datasheet.md and [dict size $plots] plots"
    foreach name {step loop psrr startup testmode} {
        if {![dict exists $plots $name]} {
            puts "no data for plot_$name.png"
        }
    }
}

if {[catch main message]} {
    puts stderr "datasheet: $message"
    exit 1
}
