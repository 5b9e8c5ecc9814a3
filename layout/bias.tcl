proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.15
    square metal2 $x $y 0.15
    square via1 $x $y 0.1
}

proc via2 {x y} {
    square metal2 $x $y 0.2
    square metal3 $x $y 0.15
    square via2 $x $y 0.1
}

proc track {layer y x1 x2 width} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc column {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

# tap ring around the inner rectangle; 0.34 wide so that the thick-oxide marker of an hv
# ring is no narrower than TGO.f
proc ring {diff cont x1 y1 x2 y2} {
    set a [expr {$x1 - 0.34}]
    set b [expr {$y1 - 0.34}]
    set c [expr {$x2 + 0.34}]
    set d [expr {$y2 + 0.34}]
    foreach {p q r s} [list $a $b $c $y1 $a $y2 $c $d $a $y1 $x1 $y2 $x2 $y1 $c $y2] {
        rect $diff $p $q $r $s
        rect metal1 $p $q $r $s
    }
    track $cont [expr {$y1 - 0.17}] [expr {$x1 + 0.17}] [expr {$x2 - 0.17}] 0.16
    track $cont [expr {$y2 + 0.17}] [expr {$x1 + 0.17}] [expr {$x2 - 0.17}] 0.16
    column $cont [expr {$x1 - 0.17}] [expr {$y1 + 0.17}] [expr {$y2 - 0.17}] 0.16
    column $cont [expr {$x2 + 0.17}] [expr {$y1 + 0.17}] [expr {$y2 - 0.17}] 0.16
}

# the kit's generators draw at the origin of an empty cell, and centre a transistor with
# one gate contact on its outline: the diffusion sits 0.095 um off the contact side
proc device {kind x y params} {
    global parts
    set name bias_part[incr parts]
    load $name
    box values 0 0 0 0
    set params [dict merge [sg13g2::${kind}_defaults] {doports 0} $params]
    sg13g2::${kind}_draw $params
    if {[dict exists $params topc]} {
        set y [expr {$y + 0.095 * ([dict get $params topc] - [dict get $params botc])}]
    }
    load bias_parts
    getcell $name child 0 0 parent ${x}um ${y}um
}

# finger geometry of the hv generators: strip k and gate j of nf at pitch l + 0.38
proc strip {x nf l k} {
    expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}
}

proc gate {x nf l j} {
    expr {$x + ($j + 0.5 - $nf / 2.0) * ($l + 0.38)}
}

# end fingers as dummies: gate pad tied to the outer strip
proc dummies {x y nf l w} {
    set top [expr {$y + $w / 2 + 0.30}]
    foreach k [list 0 $nf] j [list 0 [expr {$nf - 1}]] {
        set s [strip $x $nf $l $k]
        set g [gate $x $nf $l $j]
        column metal1 $s [expr {$y + $w / 2 - 0.2}] $top 0.26
        rect metal1 [expr {min($s, $g) - 0.13}] [expr {$y + $w / 2 + 0.14}] [expr {max($s, $g) + 0.13}] $top
    }
}

proc gatebar {x y nf l w first last} {
    set half [expr {$l / 2 - 0.02}]
    rect metal1 [expr {[gate $x $nf $l $first] - $half}] [expr {$y + $w / 2 + 0.14}] \
        [expr {[gate $x $nf $l $last] + $half}] [expr {$y + $w / 2 + 0.40}]
}

set mos {doports 0 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0}
set parts 0
load bias_parts

# 4:1 pair: xm2a xm2b | xm1 | xm2c xm2d
set wells {-15.98 10 vs vgn 0 6 vin vg 15.98 10 vs vgn}
set rails {vg 3.5 vin 1.5 vgn -1.5 vs -3.5}
foreach {x nf source drain} $wells {
    device sg13_hv_pmos $x 0 [dict merge $mos [list w 10 l 1 nf $nf]]
    set edge [expr {$nf * 0.69 + 0.55}]
    rect nwell [expr {$x - $edge - 0.96}] -6.78 [expr {$x + $edge + 0.96}] 6.78
    ring hvnsubdiff hvnsubdiffcont [expr {$x - $edge}] -5.82 [expr {$x + $edge}] 5.82
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {($k % 2 == 0 && $k > 0 && $k < $nf) ? $drain : $source}]
        via1 [strip $x $nf 1 $k] [dict get $rails $net]
    }
    via1 [expr {$x - $edge - 0.17}] [dict get $rails $source]
    via1 [expr {$x + $edge + 0.17}] [dict get $rails $source]
    dummies $x 0 $nf 1 10
    gatebar $x 0 $nf 1 10 1 [expr {$nf - 2}]
    set middle [gate $x $nf 1 [expr {$nf / 2}]]
    via1 $middle 5.27
    column metal2 $middle 3.5 5.42 0.3
}
foreach {net y} $rails {
    track metal2 $y -25.65 25.65 0.5
}
ring hvpsubdiff hvpsubdiffcont -25.35 -7.74 25.35 7.74

# xm7 and xm6, vin well
set startup -13.56
device sg13_hv_pmos -3.03 $startup [dict merge $mos {w 0.5 l 40 nf 1}]
device sg13_hv_pmos 20.84 $startup [dict merge $mos {w 4 l 2 nf 2}]
rect nwell -24.73 [expr {$startup - 3.86}] 24.73 [expr {$startup + 4.56}]
ring hvnsubdiff hvnsubdiffcont -23.77 [expr {$startup - 2.9}] 23.77 [expr {$startup + 3.6}]
foreach y {1.2 -1.2} {
    track metal2 [expr {$startup + $y}] -24.07 24.07 0.4
}
track metal2 [expr {$startup + 2.9}] 4.5 24.07 0.4
via1 -23.22 $startup
column metal2 -23.22 [expr {$startup - 1.4}] $startup 0.3
via1 17.16 $startup
column metal2 17.16 $startup [expr {$startup + 1.4}] 0.3
via1 20.84 [expr {$startup + 1.2}]
foreach x {-23.94 23.94} {
    via1 $x [expr {$startup + 1.2}]
}
foreach x {18.46 23.22} {
    column metal1 $x [expr {$startup + 1.8}] [expr {$startup + 2.4}] 0.26
}
rect metal1 18.33 [expr {$startup + 2.14}] 23.35 [expr {$startup + 2.4}]
via1 20.84 [expr {$startup + 2.27}]
column metal2 20.84 [expr {$startup + 2.12}] [expr {$startup + 3.1}] 0.3

# nmos mirror and xm9
set mirror -21.8
set nmos {-13.66 1 {vss vss} -6.19 2 {vbp vss vg} 3.47 2 {vgn vss ns} 10.94 1 {vss vss}}
set rails {vgn 1.6 vg 0.8 vss 0 vbp -0.8 ns -1.6}
foreach {x nf nets} $nmos {
    device sg13_hv_nmos $x $mirror [dict merge $mos [list w 4 l 4 nf $nf]]
    for {set k 0} {$k <= $nf} {incr k} {
        via1 [strip $x $nf 4 $k] [expr {$mirror + [dict get $rails [lindex $nets $k]]}]
    }
}
foreach x {-13.66 10.94} {
    dummies $x $mirror 1 4 4
}
rect metal1 -10.36 [expr {$mirror + 2.14}] 7.64 [expr {$mirror + 2.4}]
via1 -4.0 [expr {$mirror + 2.27}]
column metal2 -4.0 [expr {$mirror + 1.6}] [expr {$mirror + 2.42}] 0.3
device sg13_hv_nmos 15.12 $mirror [dict merge $mos {w 1 l 1 nf 1 topc 0 botc 1}]
column metal1 14.43 [expr {$mirror + 0.3}] [expr {$mirror + 0.95}] 0.26
via1 14.43 [expr {$mirror + 0.8}]
column metal1 15.81 [expr {$mirror + 0.3}] [expr {$mirror + 1.75}] 0.26
via1 15.81 [expr {$mirror + 1.6}]
column metal1 15.12 [expr {$mirror - 1.75}] [expr {$mirror - 0.64}] 0.3
via1 15.12 [expr {$mirror - 1.6}]
foreach {net y} $rails {
    track metal2 [expr {$mirror + $y}] -16.7 16.66 0.4
}
ring hvpsubdiff hvpsubdiffcont -16.4 [expr {$mirror - 2.9}] 16.36 [expr {$mirror + 2.9}]
foreach x {-16.57 16.53} {
    via1 $x $mirror
}

# rb in twelve segments
# LVS holds the drawn length to the schematic's 125.75 um, and the eleven extra heads add
# about 385 ohm (2.4%), which lowers the unit current by about 3%.
set resistor -32.62
device rppd 0 $resistor {w 2 l 10.48 nx 12 bar 0 vias 0}
set head [expr {$resistor + 5.52}]
set tie [expr {$resistor + 6.23}]
for {set k 0} {$k < 11} {incr k} {
    set y [expr {$k % 2 == 0 ? 2 * $resistor - $head : $head}]
    rect metal1 [expr {($k - 5.5) * 2.48 - 0.98}] [expr {$y - 0.08}] [expr {($k - 4.5) * 2.48 + 0.98}] [expr {$y + 0.08}]
}

# metal3 columns between rows
foreach {net x y1 y2} [list vin -13.64 $head 1.8 vs 13.64 $head -3.2 vss 0 $tie -7.59 \
        vg -9.0 [expr {$mirror + 0.5}] 3.8 vgn -5.0 [expr {$mirror + 1.3}] -1.2 \
        vbp 5.0 [expr {$mirror - 1.1}] [expr {$startup + 3.2}] ns 9.0 [expr {$mirror - 1.9}] [expr {$startup - 0.9}]] {
    column metal3 $x [expr {$y1 - 0.3}] [expr {$y2 + 0.3}] 0.6
}
foreach {x y} [list -13.64 1.5 -13.64 [expr {$startup + 1.2}] 13.64 -3.5 -9.0 3.5 -9.0 [expr {$mirror + 0.8}] \
        -5.0 -1.5 -5.0 [expr {$mirror + 1.6}] 0 $mirror 5.0 [expr {$startup + 2.9}] 5.0 [expr {$mirror - 0.8}] \
        9.0 [expr {$startup - 1.2}] 9.0 [expr {$mirror - 1.6}]] {
    via2 $x $y
}
foreach {x y} [list -13.64 $head 13.64 $head 0 $tie 0 -7.91 -5.0 [expr {$startup + 0.47}]] {
    via1 $x $y
    via2 $x $y
}

select top cell
flatten bias
load bias

# ports and probed nets
foreach {net x y} [list vin -13.64 -5 vss 0 -9 vbp 5.0 -18 ns 9.0 -18 vg -9.0 -8 vgn -5.0 -8 vs 13.64 -8] {
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c metal3
    if {$net in {vin vss vbp ns}} {
        select area labels
        port make
        select clear
    }
}

# magic writes rppd without EXTBlock (111/0); the kit's deck needs it over the whole resistor
property MASKHINTS_EXTBLOCK "-14.82 [expr {$resistor - 5.85}] 14.82 [expr {$resistor + 5.85}]"
gds write bias
quit -noprompt
