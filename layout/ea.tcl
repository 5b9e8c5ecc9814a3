proc snap {value} {
  return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
  box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
  paint $layer
}

proc via {layers x y {width 0.3} {height 0.3}} {
  foreach layer $layers {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
      [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
  }
}

# via stack with landing pads on the metals in between
proc stack {x y vias} {
  set above {via1 metal2 via2 metal3 via3 metal4 via4 metal5 via5 metal6}
  foreach layer [lrange $vias 0 end-1] {
    via [dict get $above $layer] $x $y 0.4 0.4
  }
  via $vias $x $y
}

proc horizontal {layer y x1 x2 {width 0.5}} {
  rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vertical {layer x y1 y2 {width 0.3}} {
  rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# metal4 between two metal3 ends
proc riser {x y1 y2} {
  vertical metal4 $x [expr {$y1 - 0.15}] [expr {$y2 + 0.15}]
  via via3 $x $y1
  via via3 $x $y2
}

proc tag {text layer x y} {
  box values [snap $x] [snap $y] [snap $x] [snap $y]
  label $text c $layer
}

# the generators draw at the origin, so each device gets its own cell
proc device {name kind x y params} {
  global devices
  load ea_$name
  box values 0 0 0 0
  set params [dict merge [sg13g2::${kind}_defaults] $params {doports 0}]
  sg13g2::${kind}_draw $params
  load ea
  box values $x $y $x $y
  getcell ea_$name child 0 0
  set devices($name) [dict merge $params [dict create x $x y $y]]
}

proc get {name key} {
  global devices
  return [dict get $devices($name) $key]
}

proc pitch {name} {
  return [expr {[get $name l] + 0.38}]
}

proc stripe {name k} {
  return [expr {[get $name x] + ($k - [get $name nf] / 2.0) * [pitch $name]}]
}

proc gate {name j} {
  return [expr {[stripe $name $j] + [pitch $name] / 2}]
}

proc top {name} {
  return [expr {[get $name y] + [get $name w] / 2.0}]
}

proc bottom {name} {
  return [expr {[get $name y] - [get $name w] / 2.0}]
}

# centre line of the guard ring, measured from the device centre
proc ring {name} {
  return [expr {[get $name nf] * [pitch $name] / 2.0 + 0.51}]
}

# metal1 from an end stripe out to the guard ring
proc tie {name k y1 y2} {
  set x [stripe $name $k]
  set cx [get $name x]
  if {$x < $cx} {
    rect metal1 [expr {$cx - [ring $name] - 0.08}] $y1 [expr {$x + 0.15}] $y2
  } else {
    rect metal1 [expr {$x - 0.15}] $y1 [expr {$cx + [ring $name] + 0.08}] $y2
  }
}

# guard ring without a tied end stripe: metal1 patch and vias up to metal3
proc ringtap {name y} {
  set x [expr {[get $name x] - [ring $name]}]
  rect metal1 [expr {$x - 0.6}] [expr {$y - 0.3}] [expr {$x + 0.08}] [expr {$y + 0.3}]
  stack [expr {$x - 0.3}] $y {via1 via2}
}

# top gate pad joined to a neighbouring stripe at pad level (dummy or diode)
proc strap {name j k} {
  set half [expr {[get $name l] / 2.0 - 0.06}]
  set xs [stripe $name $k]
  set xg [gate $name $j]
  set y [top $name]
  rect metal1 [expr {$xs - 0.15}] [expr {$y - 0.3}] [expr {$xs + 0.15}] [expr {$y + 0.325}]
  rect metal1 [expr {min($xg - $half, $xs - 0.15)}] [expr {$y + 0.115}] \
    [expr {max($xg + $half, $xs + 0.15)}] [expr {$y + 0.325}]
}

# the generator's own gate bar (conn_gates) breaks M2.b against the stripe ends,
# so the pads are joined by a metal2 bar kept 0.22 um clear of them
proc gatebar {name side {first 0}} {
  set half [expr {[get $name l] / 2.0 - 0.11}]
  set x1 [expr {[gate $name $first] - $half}]
  set x2 [expr {[gate $name [expr {[get $name nf] - 1}]] + $half}]
  if {$side eq "top"} {
    rect metal2 $x1 [expr {[top $name] + 0.19}] $x2 [expr {[top $name] + 0.49}]
  } else {
    rect metal2 $x1 [expr {[bottom $name] - 0.49}] $x2 [expr {[bottom $name] - 0.19}]
  }
}

# lone gate pads grown to the minimum metal2 area
proc gatepad {name} {
  set half [expr {[get $name l] / 2.0 - 0.11}]
  set x [gate $name 0]
  rect metal2 [expr {$x - $half}] [expr {[top $name] + 0.075}] [expr {$x + $half}] [expr {[top $name] + 0.465}]
  rect metal2 [expr {$x - $half}] [expr {[bottom $name] - 0.465}] [expr {$x + $half}] [expr {[bottom $name] - 0.075}]
}

# via2 from a stripe to a metal3 strap
proc drop {name k y {height 0.8}} {
  via via2 [stripe $name $k] $y 0.2 $height
}

load ea
array set devices {}

# input pair, tail well
device pair sg13_hv_pmos 15 7.5 {w 10 l 1 nf 18 guard 1 conn_gates 0}
# xm2s in a well of its own, so the pair's well edge lies 3.35 um from the
# outer gates on both sides
device m2s sg13_hv_pmos 31.99 7.5 {w 10 l 1 nf 2 guard 1 conn_gates 0}

# nmos row
device mirror sg13_hv_nmos 43.08 7.5 {w 6 l 2 nf 6 guard 1 conn_gates 0}
device m7 sg13_hv_nmos 58.42 7.5 {w 6 l 0.6 nf 12 guard 1 conn_gates 0}
device m7b sg13_hv_nmos 67.6 7.5 {w 7.2 l 0.6 nf 2 guard 1 conn_gates 0}
device m7d sg13_hv_nmos 71.39 7.5 {w 1.8 l 0.6 nf 1 guard 1}
device ss1 sg13_hv_nmos 74.69 7.5 {w 0.5 l 0.6 nf 1 guard 1}
device ss4 sg13_hv_nmos 77.99 7.5 {w 1 l 0.6 nf 1 guard 1}

# pmos on vin
device m6 sg13_hv_pmos 49.2 52 {w 8 l 0.5 nf 24 m 2 guard 1 conn_gates 0}
device m5 sg13_hv_pmos 78.6 58 {w 4 l 2 nf 8 guard 1 conn_gates 0}
device ss2 sg13_hv_pmos 67.5 48 {w 4 l 1 nf 1 guard 1}
device ss3 sg13_hv_pmos 74 48.5 {w 1 l 1 nf 1 guard 1}

# b6 bias, left of the pull-up: sink row, cascode, then the pmos
# xm6c on gate 0, xm6d on gate 1, xm6s on gates 2 to 5
device m6s sg13_hv_nmos 16 25.5 {w 4 l 4 nf 6 guard 1 conn_gates 0}
device cas sg13_hv_nmos 23 37.5 {w 10 l 0.6 nf 20 guard 1 conn_gates 0}
# xcl in a well of its own on nq
device cl sg13_hv_pmos 16.92 55.5 {w 5 l 0.5 nf 2 guard 1 conn_gates 0}
device m6u sg13_hv_pmos 24.05 55.5 {w 8 l 2 nf 1 guard 1}
# xm6t on gate 0, xm6r on gates 1 to 4
device m6r sg13_hv_pmos 31 55.5 {w 8 l 0.5 nf 5 guard 1 conn_gates 0}

# resistors
device ra rppd 84.5 28.5 {w 0.5 l 48 nx 4 bar 0 guard 0}

# rppd is written without its extension block: add it over the psd outline
foreach {name outline} {ra "-1.9 -24.61 1.9 24.61"} {
  load ea_$name
  property MASKHINTS_EXTBLOCK $outline
}
load ea

# capacitors
device ck cap_cmim 33 95.5 {w 60.5 l 60.5}
device cf cap_cmim 96.7 95.5 {w 60.5 l 60.5}
device ca cap_cmim 125.55 43.15 {w 36.5 l 36.5}
device css cap_cmim 133 11.4 {w 21.6 l 21.6}

# pair straps: odd stripes and both ends on the tail, the eight drains shared
# by finger pairs A B B A B A A B (A = inn, drain n1a), so n1a and n1 carry the
# same drain area, each input has one row end, and the dummies sit wholly on
# the tail
horizontal metal3 9.9 2.3 50.5 0.8
horizontal metal3 7.5 1.5 33.9 1.0
horizontal metal3 5.0 6.4 43.4 0.8
for {set k 0} {$k <= 18} {incr k} {
  if {$k % 2 == 1 || $k == 0 || $k == 18} {
    drop pair $k 7.5
  } elseif {$k in {2 8 12 14}} {
    drop pair $k 9.9
  } else {
    drop pair $k 5.0
  }
}
strap pair 0 0
strap pair 17 18
ringtap pair 7.5

# pair gates, inn above
horizontal metal3 12.72 [expr {[gate pair 1] - 0.3}] [expr {[gate pair 16] + 0.3}]
horizontal metal3 2.28 [expr {[gate pair 1] - 0.3}] [expr {[gate pair 16] + 0.3}]
for {set j 1} {$j <= 16} {incr j} {
  if {$j in {1 2 7 8 11 12 13 14}} {
    via via2 [gate pair $j] 12.72 0.3 0.29
  } else {
    via via2 [gate pair $j] 2.28 0.3 0.29
  }
}

# soft-start device
tie m2s 0 3 12
tie m2s 2 3 12
drop m2s 0 7.5
drop m2s 2 7.5
drop m2s 1 5.0
gatebar m2s top
stack 31.99 12.84 {via2 via3}

# mirror, active gates on n1a; the end dummies with gate and outer stripe on
# vss, so no dummy sits wholly on n1a
rect metal1 [expr {[gate mirror 1] - 0.94}] 10.615 [expr {[gate mirror 4] + 0.94}] 10.825
via via2 [gate mirror 1] 10.72 0.3 0.29
rect metal3 [expr {[gate mirror 1] - 0.2}] 9.9 [expr {[gate mirror 1] + 0.2}] 10.87
strap mirror 0 0
strap mirror 5 6
foreach k {1 5} { drop mirror $k 9.9 }
foreach k {0 2 4 6} { drop mirror $k 7.5 }
drop mirror 3 5.0
ringtap mirror 7.5

# second stage pull-down
horizontal metal3 7.5 34.9 69.0 1.0
horizontal metal3 9.9 53.2 67.9 0.8
for {set k 0} {$k <= 12} {incr k} {
  if {$k % 2 == 0} { drop m7 $k 7.5 } else { drop m7 $k 9.9 }
}
tie m7 0 5 10
tie m7 12 5 10
gatebar m7 top
gatebar m7 bottom
stack [gate m7 5] 10.84 {via2 via3}
tie m7b 0 5 10
tie m7b 2 5 10
drop m7b 0 7.5
drop m7b 2 7.5
drop m7b 1 9.9
gatebar m7b top
gatebar m7b bottom
stack [gate m7b 1] 11.44 {via2 via3}

# small nmos, chained rings
rect metal1 69.01 7.3 70.47 7.7
rect metal1 72.31 7.3 73.77 7.7
rect metal1 75.61 7.3 77.07 7.7
tie m7d 0 6.8 8.2
strap m7d 0 1
gatepad m7d
stack 71.39 8.67 {via2 via3}
tie ss1 0 7.35 7.65
rect metal2 73.71 7.28 74.3 7.72
rect metal2 75.08 7.28 75.67 7.72
gatepad ss1
stack 74.69 8.02 {via2 via3}
via via2 75.38 7.5
rect metal3 75.23 7.3 76.45 7.7
tie ss4 0 7.2 7.8
gatepad ss4
via via2 77.99 8.27
rect metal3 77.84 8.075 78.14 10.5
via via2 78.48 7.35 0.2 0.5
rect metal3 78.38 7.1 79.75 7.6

# pull-up, two rows of 24
horizontal metal3 54.5 37.7 60.1 0.8
horizontal metal3 49.5 37.7 60.1 0.8
horizontal metal3 58.0 39.14 60.8 0.8
horizontal metal3 46.0 39.14 60.8 0.8
for {set k 0} {$k <= 24} {incr k} {
  set x [stripe m6 $k]
  if {$k % 2 == 0} {
    via via2 $x 54.5 0.2 0.8
    via via2 $x 49.5 0.2 0.8
  } else {
    via via2 $x 58.0 0.2 0.8
    via via2 $x 46.0 0.2 0.8
  }
}
tie m6 0 53 60
tie m6 0 44 51
tie m6 24 53 60
tie m6 24 44 51
rect metal2 [expr {[gate m6 0] - 0.14}] 51.75 [expr {[gate m6 23] + 0.14}] 52.25
# at l = 0.5 um a lone gate pad is under the metal2 minimum area, so the
# outer pads get bars too
rect metal2 [expr {[gate m6 0] - 0.14}] 60.66 [expr {[gate m6 23] + 0.14}] 60.96
rect metal2 [expr {[gate m6 0] - 0.14}] 43.04 [expr {[gate m6 23] + 0.14}] 43.34
stack 49.2 52 {via2 via3 via4}

# tail source and copy
horizontal metal3 57.0 64.0 88.4 0.8
horizontal metal3 59.0 65.3 81.3 0.8
for {set k 0} {$k <= 8} {incr k} {
  if {$k % 2 == 0} {
    drop m5 $k 57.0
  } elseif {$k < 7} {
    drop m5 $k 59.0
  }
}
drop m5 7 59.0
rect metal3 85.54 58.6 85.94 59.4
tie m5 0 56.5 59.5
tie m5 8 56.5 59.5
gatebar m5 bottom
via via2 [gate m5 7] 55.66
rect metal3 86.73 39.75 87.13 55.86

# soft-start mirror, both on vin
tie ss2 0 46.5 49.5
strap ss2 0 1
drop ss2 0 49.0
stack 66.81 49.0 {via2 via3}
drop ss2 1 47.0
stack 68.19 47.0 {via2 via3}
tie ss3 0 48.2 48.8
via via2 73.31 48.5 0.2 0.6
rect metal3 73.11 48.2 73.51 48.8
via via2 74.69 48.5 0.2 0.6
rect metal3 74.49 48.2 74.89 48.8
via via2 74.0 49.22 0.3 0.29
rect metal3 73.8 49.02 74.2 49.42

# resistor ends
foreach x {83.03 84.01 84.99 85.97} {
  rect metal2 [expr {$x - 0.23}] 52.555 [expr {$x + 0.23}] 52.925
  rect metal2 [expr {$x - 0.23}] 4.075 [expr {$x + 0.23}] 4.445
}
rect metal1 82.8 52.595 84.24 52.885
rect metal1 84.76 52.595 86.2 52.885
rect metal1 83.78 4.115 85.22 4.405
stack 83.03 4.26 {via2 via3}
stack 85.97 4.26 {via2 via3}

# n1 to the pull-down gates
horizontal metal3 16 41.8 74.9
riser 42.0 5.0 16
riser 57.93 10.84 16
riser 74.69 8.02 16

# tail up to its source
horizontal metal3 18 23.8 65.7
riser 24.0 7.5 18
riser 65.5 18 59

# vsoft out to its capacitor
horizontal metal3 20 30.4 119.8
riser 31.99 12.84 20
riser 74.69 20 48.5
riser 79.6 7.35 20
stack 119.5 20 {via3 via4}
rect metal5 119.0 19.5 120.0 20.5
via via5 119.5 20 0.62 0.62
rect metal6 118.3 19.0 122.8 21.0

# a to chain and capacitor
horizontal metal3 22 67.9 105.2
riser 68.09 11.44 22
riser 85.97 4.26 22
vertical metal4 105.0 21.85 30.65
via via3 105.0 22
stack 105.0 30.5 {via4}
rect metal5 104.6 30.0 107.0 31.0

# nss
horizontal metal3 24 68.0 76.5
riser 68.19 24 47
riser 74.0 24 49.22
riser 76.3 7.5 24

# na
horizontal metal3 26 71.2 85.95
riser 71.39 8.67 26
riser 83.03 4.26 26
riser 85.74 26 59

# g from the pull-up rows
riser 60.5 9.9 58
via via3 60.5 46

# vin
horizontal metal3 62.6 1.7 98.9
riser 38.0 49.5 62.6
via via3 38.0 54.5
riser 66.81 49 62.6
riser 73.31 48.5 62.6
riser 88.0 57 62.6

# vss to its capacitor
riser 63.5 1.5 7.5
horizontal metal3 1.5 63.35 121.0
stack 120.6 1.5 {via3 via4}
rect metal5 120.2 1.0 121.8 2.0

# b6 and vout plates
rect metal5 48.7 51.7 49.7 63.7
rect metal5 48.7 62.7 67.5 63.7
rect metal5 66.5 62.7 67.5 65.5
rect metal6 120.0 60.8 126.0 66.0

# vin to the top plate of ck
stack 8.0 62.6 {via3 via4}
rect metal5 7.5 62.1 8.5 63.1
via via5 8.0 62.6 0.62 0.62
rect metal6 6.8 61.6 9.2 67.0

# sink row: stripe and gate 0 on ncg, stripe 1 and gates 1 to 5 on nb6,
# stripes 3 and 5 on nq, the rest on vss
strap m6s 0 0
drop m6s 0 25.5
rect metal3 2.66 25.1 3.06 30.25
horizontal metal3 30.0 2.66 13.89
gatebar m6s top 1
drop m6s 1 25.5
rect metal3 7.04 25.1 8.2 28.04
via via2 8.0 27.84
foreach k {2 4 6} { drop m6s $k 24.2 }
horizontal metal3 24.2 11.42 35.35 0.8
tie m6s 6 24 27
foreach k {3 5} { drop m6s $k 26.8 }
horizontal metal3 26.8 15.8 24.96 0.8
riser 35.2 7.5 24.2

# cascode: even stripes on nq, odd on b6, gates on ncg, ring on the sink's
rect metal1 20.0 28.1 21.0 31.9
foreach k {0 2 4 6 8 10 12 14 16 18 20} { drop cas $k 34.5 }
foreach k {1 3 5 7 9 11 13 15 17 19} { drop cas $k 40.5 }
horizontal metal3 34.5 13.0 33.0 0.8
horizontal metal3 40.5 13.0 33.0 0.8
gatebar cas bottom
gatebar cas top
via via2 [gate cas 0] 32.16
rect metal3 13.49 29.75 13.89 32.31

# nq clamp: ends and ring on nq, stripe 1 on vss, gates on nb6
tie cl 0 54 57
tie cl 2 54 57
gatebar cl bottom
gatebar cl top
via via2 [gate cl 1] 52.66
rect metal3 17.16 52.46 18.7 52.86
drop cl 1 57.0
horizontal metal3 57.0 16.72 20.15 0.4

# b6 diode: stripe 0 on tail, odd stripes on vin, 2 and 4 and the gates on b6
tie m6r 5 53 58
foreach k {1 3 5} { drop m6r $k 58.5 }
horizontal metal3 58.5 29.48 33.4 0.8
riser 33.2 58.5 62.6
foreach k {2 4} { drop m6r $k 53.0 }
horizontal metal3 53.0 30.36 32.52 0.8
gatebar m6r bottom
gatebar m6r top
via via2 [gate m6r 2] 51.16
rect metal3 30.8 51.0 31.2 53.0
horizontal metal3 52.0 30.8 49.4 0.4
drop m6r 0 55.5
horizontal metal3 55.5 28.6 36.2 0.4
riser 36.0 18 55.5

# bias unit into ncg, ring chained to the diode's
tie m6u 1 52 59
rect metal1 25.7 55.3 28.3 55.7
gatepad m6u
drop m6u 0 52.5
via via2 24.05 51.23
rect metal3 23.85 48.45 24.25 51.38
rect metal3 22.66 47.25 23.06 52.9

# nq from the sink and cascode to the clamp and ck
vertical metal4 16.04 26.65 65.6
via via3 16.04 26.8
via via3 16.04 34.5
stack 16.04 55.5 {via2 via3}
via via4 16.04 65.3

# ncg up to the bias unit
horizontal metal3 47.5 10.8 23.06
riser 11.0 30 47.5

# nb6 up to the clamp gates
stack 18.5 27.84 {via2 via3}
riser 18.5 27.84 52.66

# b6 from the cascode to the diode
riser 32.0 40.5 52.0

# vss up to the clamp
riser 20.0 24.2 57.0

# vbp under the pull-up to the bias unit
horizontal metal3 40 34.4 87.13
riser 34.6 40 48.7
horizontal metal3 48.7 23.85 34.8

# ports and probed nets
tag vin metal3 30 62.6
tag vss metal3 50 7.5
tag vbp metal3 86.93 50
tag inp metal3 15 2.28
tag inn metal3 15 12.72
tag n1 metal3 20 5.0
tag g metal3 60 9.9
tag vout metal6 123 63
tag rst metal3 77.99 10.3
tag tail metal3 20 7.5
tag n1a metal3 20 9.9
tag b6 metal5 49.2 58
tag a metal3 95 22
tag na metal3 78 26
tag vsoft metal3 95 20
tag nss metal3 70 24
tag nb6 metal3 7.6 26.0
tag ncg metal3 8 30
tag nq metal3 20 26.8

gds write ea.gds
quit -noprompt
