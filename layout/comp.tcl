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
device m11 sg13_hv_pmos [dict merge $transistor {w 4.0 l 2.0 nf 2}]
device m12 sg13_hv_nmos [dict merge $transistor {w 1.0 l 1.4}]
device m16 sg13_hv_nmos [dict merge $transistor {w 1.0 l 1.0}]
device m13 sg13_hv_nmos [dict merge $transistor {w 1.8 l 0.6}]
device cg cap_cmim {w 52 l 52}
device cc cap_cmim {w 22 l 22}

load comp

# miller and gate capacitors
place cg 26.6 26.6
place cc 69.8 41.6

# replica beside nulling resistor
place m12 62.0 5.0
place m16 65.5 5.0
place m13 68.6 5.0
ring hvpsd hvpsc 59.3 2.0 70.9 8.4

# replica bias pmos
set x 65.5
set y 13.0
place m11 $x $y
rect nwell [expr {$x - 3.6}] [expr {$y - 3.4}] [expr {$x + 5.3}] [expr {$y + 3.2}]
rect hvnsd [expr {$x + 4.0}] [expr {$y - 2.0}] [expr {$x + 4.6}] [expr {$y + 2.0}]
rect m1 [expr {$x + 4.08}] [expr {$y - 1.92}] [expr {$x + 4.52}] [expr {$y + 1.92}]
rect hvnsc [expr {$x + 4.15}] [expr {$y - 1.85}] [expr {$x + 4.45}] [expr {$y + 1.85}]

# nb diode and gates
rect m1 60.98 5.3 61.24 6.6
rect m1 60.98 5.545 62.5 6.6
rect m1 60.98 6.3 65.9 6.6
rect m1 65.3 5.6 65.7 6.6
via 1 61.11 6.45
rect m2 60.91 6.25 61.31 10.6
via 1 61.11 10.4
rect m1 60.91 [expr {$y - 2.75}] [expr {$x + 2.51}] [expr {$y - 2.45}]
rect m1 [expr {$x - 2.51}] [expr {$y - 2.75}] [expr {$x - 2.25}] [expr {$y - 1.9}]
rect m1 [expr {$x + 2.25}] [expr {$y - 2.75}] [expr {$x + 2.51}] [expr {$y - 1.9}]
pin nb m2 60.91 8.8 61.31 9.2

# ns diode
via 1 62.89 4.9
rect m1 67.98 5.3 68.24 6.5
rect m1 67.98 5.7 68.6 6.5
via 1 68.29 6.3
rect m2 62.69 4.7 63.09 7.2
rect m2 62.69 6.8 68.49 7.2
rect m2 68.09 6.1 68.49 7.2
pin ns m2 64.0 6.8 64.4 7.2

# vss to the cg plate
rect m1 68.96 4.6 70.75 5.0
rect m1 55.9 4.8 59.6 5.2
stack 56.1 5.0 1 5
rect m5 53.0 4.4 56.6 5.6
pin vss m1 59.38 3.0 59.82 4.0 2

# n1 drain out
rect m1 64.68 3.0 64.94 4.6
via 1 64.81 3.2
rect m2 64.61 0.2 65.01 3.4
pin n1 m2 64.61 0.2 65.01 0.6 4

# nc up to cc
rect m1 66.06 3.0 66.32 4.6
via 1 66.19 3.2
rect m2 65.99 0.8 66.39 3.4
rect m2 65.99 0.8 75.8 1.2
via 2 75.6 1.0
rect m3 75.4 0.8 75.8 27.2
stack 75.6 27.0 3 6
rect m6 74.7 26.1 76.5 31.5
pin nc m3 75.4 10.0 75.8 10.4

# vbp gate strap
rect m1 [expr {$x - 2.17}] [expr {$y + 2.045}] [expr {$x + 2.17}] [expr {$y + 2.205}]
rect m1 [expr {$x - 0.3}] [expr {$y + 2.045}] [expr {$x + 0.3}] [expr {$y + 3.0}]
pin vbp m1 [expr {$x - 0.3}] [expr {$y + 2.6}] [expr {$x + 0.3}] [expr {$y + 3.0}] 3

# vin source and tie
via 1 $x $y
via 1 [expr {$x + 4.3}] $y
rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 4.5}] [expr {$y + 0.2}]
pin vin m2 [expr {$x + 4.1}] [expr {$y - 0.2}] [expr {$x + 4.5}] [expr {$y + 0.2}] 1

# g between plates
rect m5 54.6 40.0 58.4 43.2
via 5 55.7 41.6
rect m6 52.0 40.4 57.0 42.8
pin g m6 20.0 20.0 30.0 30.0 5

gds write comp
quit -noprompt
