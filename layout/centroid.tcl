#!/usr/bin/env tclsh
# usage: tclsh layout/centroid.tcl FILE.gds|FILE.ext [NET NET]

# a twentieth of a micron, against a finger pitch of 1.38 um in the pair
set tolerance_um 0.05

proc fail {message} {
    puts stderr "centroid: $message"
    exit 1
}

# gds: flatten the top cell in Magic and extract it beside the gds
proc extract {gds} {
    global env
    if {![file exists $gds]} { fail "no layout at $gds" }
    if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
    set top [file rootname [file tail $gds]]
    set directory [file join [file dirname [file normalize $gds]] centroid]
    file mkdir $directory
    file delete -force [file join $directory ${top}_flat.ext]
    set script [file join $directory extract.tcl]
    set handle [open $script w]
    puts $handle "drc off
crashbackups stop
gds readonly true
gds read [file normalize $gds]
load $top
flatten ${top}_flat
load ${top}_flat
select top cell
extract no all
extract all
quit -noprompt"
    close $handle
    set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set here [pwd]
    cd $directory
    set failed [catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null > extract.log 2>@1}]
    cd $here
    set ext [file join $directory ${top}_flat.ext]
    if {$failed || ![file exists $ext]} { fail "Magic did not extract $gds (see $directory/extract.log)" }
    return $ext
}

proc centroids {ext nets} {
    if {[catch {open $ext} handle]} { fail "cannot read $ext" }
    set text [read $handle]
    close $handle

    set scale ""
    foreach net $nets { dict set sums $net {0.0 0.0 0.0 0} }
    foreach line [split $text \n] {
        if {[regexp {^scale\s+\S+\s+\S+\s+(\S+)\s*$} $line -> scale]} { continue }
        if {![string match "device *" $line]} { continue }

        # device TYPE NAME x1 y1 x2 y2 parameters... "substrate" "gate" ...
        if {![regexp {^device\s+\S+\s+\S+\s+(-?\d+)\s+(-?\d+)\s+-?\d+\s+-?\d+\s+(.*)$} $line -> x y rest]} {
            fail "garbled device line: $line"
        }
        set quoted [regexp -all -inline {"[^"]*"} $rest]
        if {[llength $quoted] < 2} { fail "device line without a gate: $line" }
        set gate [string trim [lindex $quoted 1] \"]
        if {$gate ni $nets} { continue }
        if {![regexp {\mw=(\d+)} $rest -> width] || ![regexp {\ml=(\d+)} $rest -> length]} {
            fail "device on $gate without w and l: $line"
        }
        lassign [dict get $sums $gate] sx sy sa count
        set area [expr {double($width) * $length}]
        dict set sums $gate [list [expr {$sx + $area * $x}] [expr {$sy + $area * $y}] \
            [expr {$sa + $area}] [expr {$count + 1}]]
    }
    if {$scale eq "" || ![string is double -strict $scale] || $scale <= 0} {
        fail "no scale line in $ext"
    }

    # lscale is in centimicrons per unit
    set result {}
    foreach net $nets {
        lassign [dict get $sums $net] sx sy sa count
        if {$count == 0} { fail "no gate on $net in $ext" }
        dict set result $net [list [expr {$sx / $sa * $scale / 100.0}] \
            [expr {$sy / $sa * $scale / 100.0}] $count]
    }
    return $result
}

lassign $argv file first second
if {$file eq "" || [llength $argv] ni {1 3}} {
    fail "usage: centroid.tcl FILE.gds|FILE.ext \[NET NET\]"
}
if {$first eq ""} { set first inn; set second inp }
if {$first eq $second} { fail "the two nets must differ" }

if {[string match -nocase *.gds $file]} {
    set ext [extract $file]
} else {
    set ext $file
}
set found [centroids $ext [list $first $second]]

lassign [dict get $found $first] x1 y1 n1
lassign [dict get $found $second] x2 y2 n2
set dx [expr {$x1 - $x2}]
set dy [expr {$y1 - $y2}]
puts [format "%s_fingers = %d" $first $n1]
puts [format "%s_fingers = %d" $second $n2]
puts [format "%s_x_um = %.3f" $first $x1]
puts [format "%s_x_um = %.3f" $second $x2]
puts [format "%s_y_um = %.3f" $first $y1]
puts [format "%s_y_um = %.3f" $second $y2]
puts [format "offset_x_um = %.3f" $dx]
puts [format "offset_y_um = %.3f" $dy]

if {$n1 != $n2} { fail "$first has $n1 fingers and $second $n2" }
if {abs($dx) > $tolerance_um || abs($dy) > $tolerance_um} {
    fail [format "centroids of %s and %s differ by %.3f um in x and %.3f um in y (tolerance %.2f um)" \
        $first $second $dx $dy $tolerance_um]
}
puts "centroid: $first and $second share a centroid within $tolerance_um um"
