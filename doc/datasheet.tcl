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

# a row's corners from its configuration, all where it names none
proc row_corners {row} {
    if {![dict exists $row corners]} {
        return all
    }
    return [join [regexp -all -inline {[\w]+} [dict get $row corners]] ", "]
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

# figures that a bench prints beside its rows, from each run folder's log

# conditions of a run folder: CORNER, then _KEY_VALUE pairs signoff appends
proc folder_conditions {folder} {
    set keys {iload vdd sample tramp rload vsel tedge}
    set tokens [split $folder _]
    set first 0
    while {$first < [llength $tokens] && [lindex $tokens $first] ni $keys} {
        incr first
    }
    set found [dict create corner [join [lrange $tokens 0 [expr {$first - 1}]] _]]
    set rest [lrange $tokens $first end]
    if {[dict get $found corner] eq {} || [llength $rest] % 2} {
        error "run folder $folder does not read as CORNER_KEY_VALUE"
    }
    foreach {key value} $rest {
        if {$key ni $keys || $value eq {}} {
            error "run folder $folder does not read as CORNER_KEY_VALUE"
        }
        dict set found $key $value
    }
    return $found
}

# {folder value ...} for each run of bench that printed "name = number"
proc run_figures {bench name} {
    set found {}
    foreach log [lsort [glob -nocomplain [file join $::spec $bench * run.log]]] {
        set folder [file tail [file dirname $log]]
        set value {}
        foreach line [split [read_file $log] \n] {
            if {[regexp "^\\s*$name\\s*=\\s*(\\S*)(?:\\s+(?:at|from)=.*)?\\s*$" $line -> text]} {
                if {![string is double -strict $text]} {
                    error "$log prints $name as '$text'"
                }
                set value $text
            }
        }
        if {$value ne {}} {
            lappend found $folder $value
        }
    }
    return $found
}

# the runs of one output range: vsel 1 for 0.90 V, absent or 0 for 1.20 V
proc in_range {runs vsel} {
    set found {}
    foreach {folder value} $runs {
        set conditions [folder_conditions $folder]
        set range [expr {[dict exists $conditions vsel] ? [dict get $conditions vsel] : 0}]
        if {![string is double -strict $range]} {
            error "run folder $folder gives vsel as '$range'"
        }
        if {$range == $vsel} {
            lappend found $folder $value
        }
    }
    return $found
}

# the runs of one supply edge: tedge as the folder gives it, absent for the deck's 1u
proc with_edge {runs tedge} {
    set found {}
    foreach {folder value} $runs {
        set conditions [folder_conditions $folder]
        set edge [expr {[dict exists $conditions tedge] ? [dict get $conditions tedge] : "1u"}]
        if {$edge eq $tedge} {
            lappend found $folder $value
        }
    }
    return $found
}

# line regulation (uV/V, 3.0 to 3.6 V) and load regulation (uV/mA, 1 to 10 mA)
# from dc's mismatch runs, each pair from the same corner and sample
proc regulation {runs} {
    set vout [dict create]
    foreach {folder value} $runs {
        set conditions [folder_conditions $folder]
        if {![dict exists $conditions sample] || ![dict exists $conditions vdd] || ![dict exists $conditions iload]} {
            continue
        }
        dict set vout [list [dict get $conditions corner] [dict get $conditions iload] \
                           [dict get $conditions vdd] [dict get $conditions sample]] $value
    }
    set line {}
    set load {}
    dict for {key value} $vout {
        lassign $key corner iload vdd sample
        if {$vdd eq "3.0" && [dict exists $vout [list $corner $iload 3.6 $sample]]} {
            set high [dict get $vout [list $corner $iload 3.6 $sample]]
            lappend line $corner [expr {($high - $value) * 1e6 / 0.6}]
        }
        if {$iload eq "1m" && [dict exists $vout [list $corner 10m $vdd $sample]]} {
            set heavy [dict get $vout [list $corner 10m $vdd $sample]]
            lappend load $corner [expr {($value - $heavy) * 1e6 / 9}]
        }
    }
    if {[llength $line] == 0 || [llength $load] == 0} {
        error "dc runs hold no pair of supplies or of loads at one corner and sample"
    }
    return [dict create line $line load $load]
}

# min, typ (tt) and max of {corner value ...}
proc spread {pairs} {
    set all {}
    set typical {}
    foreach {corner value} $pairs {
        lappend all $value
        if {$corner eq "tt"} {
            lappend typical $value
        }
    }
    if {[llength $all] == 0} {
        return {- - -}
    }
    return [list [number [tcl::mathfunc::min {*}$all]] \
                 [expr {[llength $typical] ? [range_text $typical] : "-"}] \
                 [number [tcl::mathfunc::max {*}$all]]]
}

# a table row: label, min, typ and max of {corner value ...}, unit and source
proc figure_row {label pairs unit source} {
    return [concat [list $label] [spread $pairs] [list $unit $source]]
}

# {corner value ...} from {folder value ...}
proc by_corner {runs} {
    set pairs {}
    foreach {folder value} $runs {
        lappend pairs [dict get [folder_conditions $folder] corner] $value
    }
    return $pairs
}

# area estimate of a schematic's own devices, in um2: gate and contacted
# diffusion of each MOS, a resistor with its heads, a MIM plate with its margin;
# parameters default to the .subckt line's and may be overridden
proc device_area {path {overrides {}}} {
    set total 0
    set parameters {}
    foreach line [split [string tolower [read_file $path]] \n] {
        if {[regexp {^\.subckt\s} $line]} {
            foreach {- key value} [regexp -all -inline {(\w+)=(\S+)} $line] {
                dict set parameters $key $value
            }
            set parameters [dict merge $parameters $overrides]
            continue
        }
        if {![regexp {^x\S+\s.*\s(sg13_hv_nmos|sg13_hv_pmos|rppd|cap_cmim)\s+(.*)$} $line -> model params]} {
            continue
        }
        set size {}
        foreach key {w l} {
            if {![regexp "(?:^|\\s)$key=(\\{\[^\}\]*\\}|\\S+)" $params -> text]} {
                error "$path: no $key in '$line'"
            }
            set text [string trim $text "{}"]
            regsub -all {([0-9.]+)u\M} $text {\1} text
            dict for {name value} $parameters {
                regsub -all "\\m$name\\M" $text $value text
            }
            if {[catch {expr $text} number]} {
                error "$path: cannot size '$line'"
            }
            lappend size $number
        }
        lassign $size w l
        switch -- $model {
            cap_cmim {
                set area [expr {($w + 1.2) * ($l + 1.2)}]
            }
            rppd {
                set area [expr {($w + 0.8) * ($l + 1.6)}]
            }
            default {
                set area [expr {$w * ($l + 1.2)}]
            }
        }
        set total [expr {$total + $area}]
    }
    return $total
}

# drawn cells' bounding boxes, {cell {width height} ...}
proc drawn_boxes {cells} {
    set paths {}
    foreach cell $cells {
        set path [file join $::root build layout $cell.gds]
        if {![file isfile $path]} {
            error "no $path: run `make layout` first"
        }
        lappend paths $path
    }
    set boxes {}
    foreach line [split [string trim [exec $::env(PYTHON_EXE) [file join $::root layout area.py] {*}$paths]] \n] {
        lassign $line cell width height
        dict set boxes $cell [list $width $height]
    }
    return $boxes
}

# plots

set colours {tt #000000 ss_cold #1f5fbf ss_hot #c0392b ff_hot #2e8b57 ff_cold #8e44ad}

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
set xrange \[1e3:1e8\]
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
        lappend heavy $corner ${corner}_tramp_1u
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

    # range change
    set light {}
    set heavy {}
    foreach corner $corners {
        lappend light $corner ${corner}_iload_1m
        lappend heavy $corner ${corner}_iload_10m
    }
    set light [waveforms range range.dat $light]
    set heavy [waveforms range range.dat $heavy]
    if {[llength $light] || [llength $heavy]} {
        set down [concat [curves $light {(($1 - 10e-6) * 1e9):2} {} ", 1 mA"] \
                      [curves $heavy {(($1 - 10e-6) * 1e9):2} {dashtype 2} ", 10 mA"]]
        set up [concat [curves $light {(($1 - 30e-6) * 1e9):2} {} ", 1 mA"] \
                    [curves $heavy {(($1 - 30e-6) * 1e9):2} {dashtype 2} ", 10 mA"]]
        dict set plots range [gnuplot range "
set multiplot layout 1,2 title 'Output range changed while running'
set ylabel 'vout (V)'
set xlabel 'time after the change to 0.90 V (ns)'
set xrange \[-50:500\]
set yrange \[0.85:1.35\]
unset key
plot [join $down ", \\\n     "]
set xlabel 'time after the change to 1.20 V (ns)'
set xrange \[-50:1000\]
set key inside right bottom
unset ylabel
plot [join $up ", \\\n     "]
unset multiplot"]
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

# integrator's sections, each naming the bench and run its figures come from
proc integration_sections {values} {
    set md {}
    set run "the same signoff run"

    lappend md "## Absolute maximum ratings"
    lappend md ""
    set stress [by_corner [run_figures reg vgs_tgdiv_max]]
    lassign [spread $stress] - - tgdiv
    set pass [by_corner [run_figures reg vgs_pass_max]]
    lassign [spread $pass] - - gate
    lappend md [table {Parameter Rating Basis} [list \
        [list "vin to vss" "3.6 V" "Highest supply at which every row is simulated. Not characterised above it"] \
        [list "vcore to vss" "1.32 V" "Highest core supply simulated"] \
        [list "force, sense" "vss to vin" "Switch terminals on vin-domain gates"] \
        [list "drain to source, any device" "5.3 V" "SG13G2 Process Specification, sections 2.4 and 2.5, BVDSS of the hv devices (minimum)"] \
        [list "MIM capacitor voltage" "15 V" "SG13G2 Process Specification, section 2.12, BVMIM (minimum)"] \
        [list "junction temperature" "-40 to 125 deg C" "Range of the signed corners"]]]
    lappend md ""
    lappend md "The SG13G2 Process Specification (sections 2.4 and 2.5) states a gate voltage of at most 3.3 V for the hv devices at 27 deg C (L at least 0.6 um for NMOS, 0.5 um for PMOS). Every hv gate that can see vin has at least that length. The level shifter's and the switches' gates swing to the full vin, up to 3.6 V at the fast corners, which is above that condition, so a product that runs vin above 3.3 V must accept it. The pass device's gate-source voltage reaches at most $gate V and tg_div's gate at most $tgdiv V (reg, $run)."
    lappend md ""

    lappend md "## Area"
    lappend md ""
    set drawn {ea bias comp}
    set boxes [drawn_boxes $drawn]
    set rows {}
    set total 0
    set measured 0
    set estimated 0
    foreach cell $drawn {
        lassign [dict get $boxes $cell] width height
        set area [expr {$width * $height}]
        set measured [expr {$measured + $area}]
        set ratio [expr {$area / [device_area [file join $::root spice $cell.spice]]}]
        lappend rows [list $cell [format %.0f $area] "drawn, bounding box ${width} x ${height} um" [format %.2f $ratio]]
    }
    set factor 1.4
    set undrawn {pass divider lshift}
    foreach cell $undrawn {
        set area [expr {$factor * [device_area [file join $::root spice $cell.spice]]}]
        set estimated [expr {$estimated + $area}]
        lappend rows [list $cell [format %.0f $area] "estimate" -]
    }
    set switches 0
    set switch_area 0
    foreach line [split [read_file [file join $::root spice polrail.spice]] \n] {
        if {[regexp {^x\S+\s.*\stgate(\s.*)?$} $line -> tail]} {
            incr switches
            set overrides {}
            regexp {ng=(\d+)} $tail -> ng
            if {[info exists ng]} {
                set overrides [list ng $ng]
                unset ng
            }
            set switch_area [expr {$switch_area + [device_area [file join $::root spice tgate.spice] $overrides]}]
        }
    }
    set area [expr {$factor * ([device_area [file join $::root spice polrail.spice]] + $switch_area)}]
    set estimated [expr {$estimated + $area}]
    lappend rows [list "top ($switches switches, output capacitor, reference filter, test-path resistors)" [format %.0f $area] "estimate" -]
    lappend rows [list total [format %.0f [expr {$measured + $estimated}]] "[format %.0f $measured] drawn, [format %.0f $estimated] estimated" -]
    lappend md [table {Block {Area (um2)} Source {Drawn over device area}} $rows]
    lappend md ""
    lappend md "An estimate is $factor times the area of the block's own devices in its schematic: each MOS gate with 1.2 um of contacted diffusion, each rppd with its heads, each MIM plate with a 1.2 um margin. The last column gives the same ratio for the drawn blocks. Bounding boxes are read from build/layout by layout/area.py, and the estimates from spice/ by this script."
    lappend md ""

    lappend md "## DC regulation"
    lappend md ""
    set rows {}
    foreach {figure range} {vout "1.20 V" vout_0v90 "0.90 V"} {
        set both [regulation [run_figures dc $figure]]
        lappend rows [figure_row "line regulation, $range, vin 3.0 to 3.6 V, 1 and 10 mA" [dict get $both line] uV/V "dc, each mismatch sample, $run"]
        lappend rows [figure_row "load regulation, $range, 1 to 10 mA, vin 3.0 and 3.6 V (output fall)" [dict get $both load] uV/mA "dc, each mismatch sample, $run"]
    }
    lappend md [table {Parameter Min Typ Max Unit Source} $rows]
    lappend md ""
    lappend md "dc prints vout to 10 uV, so these figures step by 17 uV/V and 1.1 uV/mA. Each dc run reads the 1.20 V range and then, after a change of range at 10 us, the 0.90 V range."
    lappend md ""
    lappend md "The quiescent current row is judged at typical alone. Over every corner, load and mismatch sample it is:"
    lappend md ""
    set rows {}
    set ranges {}
    foreach figure {iq_ua iq_ua_0v90} {
        lappend ranges [by_corner [run_figures dc $figure]]
    }
    foreach corner [lsort -unique [dict keys [lindex $ranges 0]]] {
        set row [list $corner]
        foreach iq $ranges {
            set numbers {}
            foreach {name value} $iq {
                if {$name eq $corner} {
                    lappend numbers $value
                }
            }
            lappend row [expr {[llength $numbers] ? [range_text $numbers] : "-"}] [llength $numbers]
        }
        lappend rows $row
    }
    lappend md [table {Corner {1.20 V (uA)} Runs {0.90 V (uA)} Runs} $rows]
    lappend md ""
    lappend md "Each figure is the input current less the load current from the dc bench in $run."
    lappend md ""

    lappend md "## Stability and output capacitance"
    lappend md ""
    set rows {}
    foreach {vsel range} {0 "1.20 V" 1 "0.90 V"} {
        set extra [by_corner [in_range [run_figures ac cext_max_pf] $vsel]]
        lappend rows [figure_row "largest extra capacitance at vout that keeps 55 deg, $range, 1 and 10 mA" $extra pF "ac, $run"]
    }
    lappend md [table {Parameter Min Typ Max Unit Source} $rows]
    lappend md ""
    lappend md "These figures, and the loop rows under Electrical characteristics (phase_margin, unity_gain and phase_margin_testmode, their stretch and 0.90 V rows, and the unity-gain frequency that zero_tracking divides by), are read from the closed-loop ratio v(fb) / (v(inp) - v(fb)) with the loop unbroken, not from a return ratio. No gain margin is given."
    lappend md ""
    lappend md "The extra capacitance is stepped through 100, 200, 500, 1000, 1500, 2000, 3000 and 5000 pF on top of the 50 pF on chip, and the figure is the last step before the phase margin first falls under 55 deg. A load of more capacitance than the minimum in this table is not covered. The light load sets it, because the follower's output pole falls with its current."
    lappend md ""

    lappend md "## Supply rejection and noise"
    lappend md ""
    set rows {}
    foreach {vsel range} {0 "1.20 V" 1 "0.90 V"} {
        set low [by_corner [in_range [run_figures psrr psrr_min_db] $vsel]]
        set where [by_corner [in_range [run_figures psrr psrr_min_mhz] $vsel]]
        set noise [by_corner [in_range [run_figures psrr noise_uvrms] $vsel]]
        lappend rows [figure_row "lowest supply rejection, $range, 1 kHz to 100 MHz, 10 mA" $low dB "psrr, $run"]
        lappend rows [figure_row "frequency of the lowest rejection, $range" $where MHz "psrr, $run"]
        lappend rows [figure_row "output noise, $range, 10 Hz to 10 MHz, 10 mA" $noise "uV rms" "psrr, .noise, $run"]
    }
    lappend md [table {Parameter Min Typ Max Unit Source} $rows]
    lappend md ""
    lappend md "Above the loop's bandwidth the 50 pF on chip and the pass device's gate-drain capacitance set the rejection. The plot under Typical characteristics shows the whole curve. The noise figure is an estimate from ngspice's .noise at the operating point, integrated over 10 Hz to 10 MHz, with the bench's reference and its 10 kOhm made noiseless, so it holds the regulator's own devices and resistors only."
    lappend md ""

    lappend md "## Line transient"
    lappend md ""
    set rows {}
    foreach {vsel range} {0 "1.20 V" 1 "0.90 V"} {
        foreach {tedge edge} {1u "1 us" 100n "100 ns"} {
            foreach {figure what} {vout_min lowest vout_max highest} {
                set runs [by_corner [with_edge [in_range [run_figures line $figure] $vsel] $tedge]]
                lappend rows [figure_row "$what vout, $range, vin 3.6 to 3.0 V and back, $edge edges, 1 and 10 mA" $runs V "line, $run"]
            }
        }
    }
    lappend md [table {Parameter Min Typ Max Unit Source} $rows]
    lappend md ""
    lappend md "The bench drops vin from 3.6 to 3.0 V and raises it again 3.5 us later, each edge linear over 1 us or 100 ns. The pull-up's bias b6 hangs from a cascode whose source is driven from vin by a capacitor equal to the coupling capacitor to vout, so b6 follows vin on a falling edge of any slope and on a rising edge up to about 3.6 V/us, where that capacitor's current equals the cascode's 20 uA. On 100 ns edges (6 V/us) the cascode lags by about 10 ns and turns off on the rising edge, so the output leaves its 2% band for a few tens of nanoseconds after each edge (rows line_transient_fast and line_transient_fast_0v90 and their high rows, not met and listed in signoff/pending). Edges of 1 us move the output by at most 3.3 mV."
    lappend md ""

    lappend md "## Reference input"
    lappend md ""
    lappend md "vref must come from a source of about 10 kOhm, the value every bench uses. With it the on-chip reference filter (two rppd segments and a MIM capacitor) has the same time constant as the divider and its speed-up capacitors, so inp and fb fall together when test mode ends. A stiffer or weaker source changes the filter's time constant, and the test-mode rows (testmode_vout_low, testmode_vout_high) were not simulated with one."
    lappend md ""

    lappend md "## Model's validated range"
    lappend md ""
    set rows {}
    foreach row [configuration spec] {
        set name [dict get $row name]
        if {![string match model* $name] || ![dict exists $values $name]} {
            continue
        }
        set numbers [lmap value [dict get $values $name] {lindex $value 1}]
        lappend rows [list $name [dict get $row about] [range_text $numbers] [dict get $row unit]]
    }
    lappend md [table {Row Comparison {Over the corners} Unit} $rows]
    lappend md ""
    lappend md "The real-number model is compared with the transistors only in these runs, at the signed corners, and doc/model-records.md adds its supply rejection against the transistors' sweep. Outside them (other edges, loads above 10 mA, supplies outside 3.0 to 3.6 V, test mode's analog path) the model is not validated."
    lappend md ""
    return $md
}

# both ranges side by side: each row NAME beside its NAME_0v90, as
# {name {min typ max} {min typ max} unit limit limit}, from the analog table
proc range_pairs {analog} {
    set found [dict create]
    foreach row $analog {
        dict set found [lindex $row 0] $row
    }
    set pairs {}
    foreach row $analog {
        set name [lindex $row 0]
        if {[string match *_0v90 $name] || ![dict exists $found ${name}_0v90]} {
            continue
        }
        set other [dict get $found ${name}_0v90]
        if {[lindex $row 5] ne [lindex $other 5]} {
            error "$name and ${name}_0v90 are in different units"
        }
        lappend pairs [list $name [lrange $row 2 4] [lrange $other 2 4] [lindex $row 5] \
                           [lindex $row 6] [lindex $other 6]]
    }
    return $pairs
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
        # the testmode bench loads sense with 10 pF alone; the read holds for that load
        if {$name in {offset_read offset_read_0v90 read_time}} {
            append about ", with 10 pF at sense"
        }
        set status [status_text $row $item $numbers]
        if {$bench in {logic model flow}} {
            set value [expr {[llength $numbers] ? [range_text $numbers] : "-"}]
            lappend logic [list $name $about $value $unit [limit_text $row] $mark $bench $status]
        } else {
            set low [expr {[llength $numbers] ? [number [tcl::mathfunc::min {*}$numbers]] : "-"}]
            set high [expr {[llength $numbers] ? [number [tcl::mathfunc::max {*}$numbers]] : "-"}]
            set typ [expr {[llength $typical] ? [range_text $typical] : "-"}]
            lappend analog [list $name $about $low $typ $high $unit [limit_text $row] \
                                [row_corners $row] [worst_at $name $item $notes] $mark $bench $status]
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
    lappend md "# polrail: 1.20 V and 0.90 V capless regulator for IHP SG13G2"
    lappend md ""
    lappend md "Written by $generator from [relative $spec]/values.csv and [relative $run]/report.json. Edit the script or rerun it, not this file."
    lappend md ""
    lappend md "polrail is a point-of-load linear regulator for the IHP SG13G2 process. It takes 3.0 to 3.6 V at vin and delivers 1.20 V at vout, or 0.90 V when the chip's logic selects the low range, for a load of 1 to 10 mA. It needs no external capacitor: 50 pF of MIM capacitance on chip holds the output. An NMOS source follower carries the load current, and a two-stage Miller amplifier drives its gate so that vout is twice vref (1.5 times in the 0.90 V range). The amplifier is lead-compensated by a triode MOS nulling resistor whose gate is biased from a replica of the second stage, so the compensation zero follows the loop's unity-gain frequency over process and temperature."
    lappend md ""
    lappend md "A keyed test mode turns the loop into a unity-gain buffer of the voltage at force. A tester then reads the amplifier's offset at sense, and with it the die's output error, in a few microseconds with 10 pF at sense."
    lappend md ""
    lappend md "## Pins"
    lappend md ""
    lappend md [table {Pin Type Domain Function} {
        {vin supply vin {Input supply, 3.0 to 3.6 V}}
        {vss ground - {Ground of the regulator and its logic}}
        {vcore supply vcore {1.2 V core supply of the test-mode logic. The level shifter holds normal mode while it is absent}}
        {vout output vin {Regulated output, 1.20 V or 0.90 V, 1 to 10 mA}}
        {vref input vin {0.6 V reference, filtered on chip. vout is twice vref, or 1.5 times in the 0.90 V range}}
        {force {test input} vin {In test mode, the amplifier's + input in place of vref. Drive the range's output voltage (1.20 or 0.90 V) from 1 kOhm or less}}
        {sense {test output} vin {In test mode, vout through 40 kOhm on chip. Read it with a tester input of at least 100 MOhm: a resistance R at sense lowers the reading by about vout x 40 kOhm / R, and the prediction doubles that (1.5 times in the 0.90 V range)}}
        {tm input vcore {Test-mode request from the logic, active high}}
        {tm_b input vcore {Complement of tm}}
        {vsel input vcore {Range select from the chip's logic: high selects 0.90 V. The level shifter holds the 1.20 V range while vcore is absent}}
        {vsel_b input vcore {Complement of vsel}}
        {tck {logic input} vcore {Key clock, 10 MHz, rising edge}}
        {tdi {logic input} vcore {Key data, most significant bit first}}
        {por_n output vcore {Power-on reset of the logic, active low: low while vin is absent or vcore is below the detector's trip point, released 0.8 to 2.4 us after vcore reaches 0.6 V with vin present (por bench). With vcore first that can be before vin reaches 3.0 V: por_n is the logic's reset, not a supply-good signal. Wire it to the logic's por_n}}
        {rst_n {logic input} vcore {Asynchronous reset of the logic, active low. It ends test mode. It may be tied high: por_n resets the logic at every power-up}}
    }]
    lappend md ""
    lappend md "## Operation"
    lappend md ""
    lappend md "In normal mode the divider closes the loop and vout settles at twice vref. On a load step the 50 pF on chip carries the output until the loop responds. The second stage's pull-up and an extra pull-down branch are coupled to vout, so they answer a droop or a rise at once, ahead of the first stage."
    lappend md ""
    lappend md "At power-up a soft start holds the amplifier's target at zero until the bias core runs and then ramps it, so the loop stays out of dropout while vin rises. While vcore is absent the level shifter holds every switch in normal mode, so the regulator runs without its logic. The same vcore-good detector drives por_n, which holds the logic in reset while vin is absent or vcore is low, so test mode cannot start at power-up whatever rst_n and the flops' first state. The integrator wires por_n to the logic and need do nothing else, and rst_n may be left tied high."
    lappend md ""
    lappend md "vsel selects the output range. Transmission gates connect either the string's midpoint (1.20 V) or its second tap, 4 of 12 segments below vout (0.90 V), to the amplifier's - input. The gates carry no string current, so they add no DC error. In the 0.90 V range the feedback factor is 2/3 instead of 1/2, so the loop's unity-gain frequency rises by 4/3, and the compensation block lowers its nulling resistance to 3/4 to hold the zero at the same fraction of it. The range can change while the regulator runs (range rows). A follower cannot sink current, so on a change down the load current alone discharges the output, about 20 mV/ns at 1 mA. While vcore is absent the range channel holds the 1.20 V range. With vsel high and vcore later than vin, vout therefore rises to 1.20 V first and changes down to 0.90 V once vcore is good (reg_power_up_peak_0v90). A load that must never see 1.20 V needs vcore up before vin."
    lappend md ""
    lappend md "The logic (rtl/polrail_tm.sv) is reset by rst_n and by por_n together. It enters test mode when the first 16 bits on tdi after both resets rise equal the key 16'hB4E1, sampled on rising edges of tck. tm rises on the 16th edge. A wrong bit locks the logic out until the next reset, and clocks after the 16th change nothing. Asserting rst_n ends test mode at once."
    lappend md ""
    lappend md "In test mode the level shifter opens the divider and the reference path and then closes the test switches, break before make. fb follows vout, force drives the amplifier's + input, and sense is connected to vout. The offset is v(sense) - v(force), and the normal-mode output error is predicted as twice that offset. In the 0.90 V range the tester forces 0.90 V and the prediction is 1.5 times the offset."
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
    lappend md "res, cap and hbt name the kit's corners of resistors, MIM capacitors and bipolar devices. Each row is judged at the corners in its Corners column, taken from the configuration, where all means every corner below."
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
    lappend md [table {Row Parameter Min Typ Max Unit Limit Corners {Worst at} Netlist Bench Status} $analog]
    lappend md ""
    lappend md "### Both ranges"
    lappend md ""
    lappend md "Each row of the 1.20 V range beside its row in the 0.90 V range (the same bench at vsel = 1, or for dc the read after the change of range in the same run), as min / typ / max over the row's corners, conditions and samples."
    lappend md ""
    set rows {}
    foreach pair [range_pairs $analog] {
        lassign $pair name high low unit limit_high limit_low
        lappend rows [list $name [join $high " / "] [join $low " / "] $unit $limit_high $limit_low]
    }
    lappend md [table {Row {1.20 V} {0.90 V} Unit {Limit at 1.20 V} {Limit at 0.90 V}} $rows]
    lappend md ""
    lappend md "## Test-mode logic and model"
    lappend md ""
    lappend md "The logic is placed and routed by the stock OpenROAD flow (flow/flow.tcl) on the kit's 1.2 V core library, and timed at its slow (1.08 V, 125 deg C) and fast (1.32 V, -40 deg C) corners with a 5% derate. Its netlist mark is extracted because the flow times the routed layout with OpenRCX parasitics. The model rows compare the real-number model (model/) with the transistors, and the logic bench runs the logic against that model."
    lappend md ""
    lappend md [table {Row Parameter Value Unit Limit Netlist Bench Status} $logic]
    lappend md ""
    lappend md {*}[integration_sections $values]
    lappend md "## Typical characteristics"
    lappend md ""
    set captions {
        step {Load step. vout at each corner on a 1 to 10 mA step with 10 ns edges (left), and on the release to 1 mA 2.5 us later (right).}
        loop {Loop gain and phase at 10 mA at each corner, and at 1 mA at tt (dashed), from the error at the amplifier's inputs with the loop closed.}
        psrr {Supply rejection at 10 mA, -20 log of vout over vin. The limit applies at 100 kHz (dashed line).}
        startup {Power-up. vout on a 1 us vin ramp into 1.2 kOhm (1 mA, solid) and 120 Ohm (10 mA, dashed), with vin at tt (dotted, right axis). The soft start sets the pace, so the 10 mA curves lie under the 1 mA ones.}
        range {Range change at each corner, 1 mA (solid) and 10 mA (dashed). The chip's logic selects 0.90 V at 10 us (left) and 1.20 V again at 30 us (right).}
        testmode {Test-mode read at tt. The key is clocked in from 6 us and tm rises on its 16th edge. sense then settles to vout, which follows force plus the offset. rst_n ends test mode at 12.5 us.}
    }
    set sources {step step.dat loop loop.dat psrr psrr.dat startup startup.dat range range.dat testmode testmode.dat}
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
    foreach name {step loop psrr startup range testmode} {
        if {![dict exists $plots $name]} {
            puts "no data for plot_$name.png"
        }
    }
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
