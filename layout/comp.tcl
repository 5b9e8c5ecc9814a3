# cap_cmim_draw ignores the box, so every device is drawn at the origin of its own cell and placed.
# doports stays off because the generators' D, S and G labels would join nets once flattened.
proc device {name kind params} {
    load comp_$name -silent
    box 0 0 0 0
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] {doports 0} $params]
}

proc place {name x y} {
    box $x $y $x $y
    getcell comp_$name child 0 0
}

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc via {level x y} {
    if {$level == 5} {
        rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        rect m6 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        return
    }
    foreach layer [list m$level m[expr {$level + 1}]] {
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    rect via$level [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

proc ring {diff contact x1 y1 x2 y2} {
    foreach {layer inset} [list $diff 0 m1 0.08 $contact 0.15] {
        set left [expr {$x1 + $inset}]
        set bottom [expr {$y1 + $inset}]
        set right [expr {$x2 - $inset}]
        set top [expr {$y2 - $inset}]
        set width [expr {0.6 - 2 * $inset}]
        rect $layer $left $bottom $right [expr {$bottom + $width}]
        rect $layer $left [expr {$top - $width}] $right $top
        rect $layer $left $bottom [expr {$left + $width}] $top
        rect $layer [expr {$right - $width}] $bottom $right $top
    }
}

proc pin {name layer x1 y1 x2 y2 {index 0}} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    if {$index > 0} {
        select area label
        port make $index
    }
}

set transistor {viasrc 0 viadrn 0 viagate 0 botc 0}
device m11 sg13_hv_pmos [dict merge $transistor {w 4.0 l 2.0}]
device m11b sg13_hv_pmos [dict merge $transistor {w 4.0 l 0.5}]
device m12 sg13_hv_nmos [dict merge $transistor {w 1.0 l 1.4}]
device m16 sg13_hv_nmos [dict merge $transistor {w 1.0 l 1.15}]
device m13 sg13_hv_nmos [dict merge $transistor {w 1.8 l 0.6}]
device m17 sg13_hv_nmos [dict merge $transistor {w 1.0 l 0.6}]
device m18 sg13_hv_pmos [dict merge $transistor {w 1.0 l 0.5}]
device cg cap_cmim {w 52 l 52}
device cc cap_cmim {w 21 l 21}

load comp

# miller and gate capacitors
place cg 26.6 26.6
place cc 69.3 42.1

# replica and nulling resistor row
# xm16 and its three series copies are one cell at one pitch, with 1.62 um of field to
# the next diffusion on both sides; the ring stands in for a neighbour at the right end
place m13 61.6 5.0
place m12 64.9 5.0
foreach x {68.475 71.925 75.375 78.825} {
    place m16 $x 5.0
}
ring hvpsd hvpsc 59.3 2.0 81.96 8.4

# vss from xm13 to the ring and the cg plate
rect m1 59.6 4.6 61.24 5.0
rect m1 55.9 4.8 59.6 5.2
stack 56.1 5.0 1 5
rect m5 53.0 4.4 56.6 5.6
pin vss m1 59.38 3.0 59.82 4.0 2

# ns diode and xm12 source
rect m1 61.96 5.3 62.22 6.5
rect m1 61.6 5.7 62.22 6.5
rect m1 61.96 3.0 62.22 4.6
rect m1 63.88 3.0 64.14 4.6
rect m1 61.96 3.0 64.14 3.3
pin ns m1 62.85 3.0 63.25 3.3

# nb diode and xm16 gate
rect m1 65.66 5.3 65.92 6.6
rect m1 64.9 5.545 65.92 6.6
rect m1 65.66 6.3 68.675 6.6
rect m1 68.275 5.6 68.675 6.6
via 1 66.7 6.45
rect m2 66.5 6.25 66.9 10.6
pin nb m2 66.5 8.8 66.9 9.2

# n1 to xm16 and xm16a
foreach x {67.71 71.16} {
    rect m1 [expr {$x - 0.13}] 3.0 [expr {$x + 0.13}] 4.6
    via 1 $x 3.2
    rect m2 [expr {$x - 0.2}] 0.4 [expr {$x + 0.2}] 3.4
}
rect m2 67.51 0.4 71.36 0.8
pin n1 m2 67.51 0.4 67.91 0.8 4

# series links nz1 and nz2
foreach {left right} {72.69 74.61 76.14 78.06} {
    rect m1 [expr {$left - 0.13}] 3.0 [expr {$left + 0.13}] 4.6
    rect m1 [expr {$right - 0.13}] 3.0 [expr {$right + 0.13}] 4.6
    rect m1 [expr {$left - 0.13}] 3.0 [expr {$right + 0.13}] 3.3
}

# nc from xm16 and xm16c, up to cc
foreach x {69.24 79.59} {
    rect m1 [expr {$x - 0.13}] 3.0 [expr {$x + 0.13}] 4.6
    via 1 $x 3.2
    rect m2 [expr {$x - 0.2}] 1.2 [expr {$x + 0.2}] 3.4
    via 2 $x 1.4
}
rect m3 69.04 1.2 79.79 1.6
rect m3 69.04 1.2 69.44 27.2
stack 69.24 27.0 3 6
rect m6 68.34 26.1 70.14 32.5
pin nc m3 69.04 20.0 69.44 20.4

# gz to the series copies' gates
foreach x {71.925 75.375 78.825} {
    rect m1 [expr {$x - 0.2}] 5.6 [expr {$x + 0.2}] 6.6
}
rect m1 71.725 6.3 79.025 6.6
stack 73.65 6.45 1 3
rect m3 73.45 6.25 73.85 11.4
via 2 73.65 11.2

# replica bias pmos
# xm11 and xm11b share the source stripe at x, drains outside
set x 65.5
set y 13.0
place m11 [expr {$x - 1.19}] $y
place m11b [expr {$x + 0.44}] $y
rect hvnsd [expr {$x + 4.0}] [expr {$y - 2.0}] [expr {$x + 4.6}] [expr {$y + 2.0}]
rect m1 [expr {$x + 4.08}] [expr {$y - 1.92}] [expr {$x + 4.52}] [expr {$y + 1.92}]
rect hvnsc [expr {$x + 4.15}] [expr {$y - 1.85}] [expr {$x + 4.45}] [expr {$y + 1.85}]

# nb to the drains
rect m1 [expr {$x - 2.51}] [expr {$y - 2.75}] [expr {$x + 1.4}] [expr {$y - 2.45}]
rect m1 [expr {$x - 2.51}] [expr {$y - 2.75}] [expr {$x - 2.25}] [expr {$y - 1.9}]
rect m1 [expr {$x + 0.75}] [expr {$y - 2.75}] [expr {$x + 1.01}] [expr {$y - 1.9}]
via 1 66.7 10.4

# gate taps, xm11 on vbp and xm11b on b6
rect m1 [expr {$x - 1.5}] [expr {$y + 2.045}] [expr {$x - 0.9}] [expr {$y + 3.0}]
pin vbp m1 [expr {$x - 1.5}] [expr {$y + 2.6}] [expr {$x - 0.9}] [expr {$y + 3.0}] 3
rect m1 [expr {$x + 0.14}] [expr {$y + 2.045}] [expr {$x + 0.74}] [expr {$y + 3.0}]
pin b6 m1 [expr {$x + 0.14}] [expr {$y + 2.6}] [expr {$x + 0.74}] [expr {$y + 3.0}] 8

# vin source and tie
via 1 $x $y
via 1 [expr {$x + 4.3}] $y
rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 4.5}] [expr {$y + 0.2}]
pin vin m2 [expr {$x + 4.1}] [expr {$y - 0.2}] [expr {$x + 4.5}] [expr {$y + 0.2}] 1

# range switches: xm18 in the xm11 well, then xm19 and xm17
rect nwell 61.9 9.6 74.2 16.2
place m18 72.2 $y
place m17 77.2 $y
place m17 80.1 $y

# stripes down to the nb line at 10.4 and the gz line at 11.2
foreach {stripe line} {71.76 10.4 72.64 11.2 76.71 11.2 79.61 10.4 80.59 11.2} {
    rect m1 [expr {$stripe - 0.13}] [expr {$line - 0.2}] [expr {$stripe + 0.13}] [expr {$y - 0.4}]
    via 1 $stripe $line
}
rect m2 66.5 10.2 79.81 10.6
rect m2 72.44 11.0 80.79 11.4
pin gz m2 75.0 11.0 75.4 11.4

# xm19 source down to the ring
rect m1 77.56 7.9 77.82 [expr {$y - 0.4}]

# sel_b to xm18 and xm19, sel to xm17
foreach gate {72.2 77.2 80.1} {
    rect m1 [expr {$gate - 0.2}] [expr {$y + 0.6}] [expr {$gate + 0.2}] [expr {$y + 1.8}]
    via 1 $gate [expr {$y + 1.6}]
}
rect m2 72.0 14.4 77.4 14.8
pin sel_b m2 74.6 14.4 75.0 14.8 7
rect m2 79.9 14.4 80.3 15.6
pin sel m2 79.9 15.2 80.3 15.6 6

# g between plates
rect m5 54.6 40.0 58.4 43.2
via 5 55.7 41.6
rect m6 52.0 40.4 57.0 42.8
pin g m6 20.0 20.0 30.0 30.0 5

gds write comp
quit -noprompt
