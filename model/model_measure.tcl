# measurements for the model bench: simulator output in, figures out
# every proc raises an error on missing or unreadable input

namespace eval measure {}

# a finite decimal number, as simulators print them (no nan, inf or hex)
proc measure::number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs(double($text)) < 1e300}]
}

# columns of a wrdata file (header line of names) or of the model's waveform file
proc measure::read_columns {path columns {least 2}} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rows {}
    set header 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![measure::number [lindex $line 0]]} {
            if {[llength $rows] == 0 && !$header} {
                set header 1
                continue
            }
            error "unreadable line in $path: $line"
        }
        if {[llength $line] != $columns} {
            error "expected $columns columns in $path: $line"
        }
        foreach field $line {
            if {![measure::number $field]} {
                error "unreadable number in $path: $line"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] < $least} {
        error "fewer than $least rows in $path"
    }
    return $rows
}

# lines "KEY v1 v2 ..." echoed by a deck, each field a number (ngspice prints
# a complex echo as its real part, so the decks echo real and imaginary apart)
proc measure::echoed {text key fields} {
    set found {}
    foreach line [split $text \n] {
        if {[lindex $line 0] ne $key} {
            continue
        }
        set values [lrange $line 1 end]
        if {[llength $values] != $fields} {
            error "expected $fields values after $key: $line"
        }
        foreach value $values {
            if {![measure::number $value]} {
                error "unreadable value after $key: $line"
            }
        }
        lappend found $values
    }
    if {[llength $found] == 0} {
        error "no $key line"
    }
    return $found
}

# lines "KEY NAME v1 v2 ...": a name, then numbers
proc measure::echoed_words {text key fields} {
    set found {}
    foreach line [split $text \n] {
        if {[lindex $line 0] ne $key} {
            continue
        }
        set values [lrange $line 2 end]
        if {[llength $line] != $fields + 1 || ![regexp {^[a-z]\w*$} [lindex $line 1]]} {
            error "expected a name and [expr {$fields - 1}] values after $key: $line"
        }
        foreach value $values {
            if {![measure::number $value]} {
                error "unreadable value after $key: $line"
            }
        }
        lappend found [lrange $line 1 end]
    }
    if {[llength $found] == 0} {
        error "no $key line"
    }
    return $found
}

proc measure::echoed_op {text} {
    set found {}
    foreach line [split $text \n] {
        if {[lindex $line 0] eq "op" && [llength $line] == 3} {
            if {![measure::number [lindex $line 2]]} {
                error "unreadable value: $line"
            }
            dict set found [lindex $line 1] [lindex $line 2]
        }
    }
    return $found
}

# a figure "name = value" printed by a measure include
proc measure::figure {text name} {
    set value {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $line -> field]} {
            set value $field
        }
    }
    if {$value eq "" || ![measure::number $value]} {
        error "no figure $name"
    }
    return $value
}

# y at x on a curve, linear between points; x must lie inside the data
proc measure::at {rows xcol ycol x} {
    set rows [lsort -real -index $xcol $rows]
    set low [lindex $rows 0 $xcol]
    set high [lindex $rows end $xcol]
    set tolerance [expr {1e-9 * ($high - $low)}]
    if {$x < $low && $x >= $low - $tolerance} {
        set x $low
    } elseif {$x > $high && $x <= $high + $tolerance} {
        set x $high
    }
    set previous {}
    foreach row $rows {
        if {$previous ne ""} {
            set x0 [lindex $previous $xcol]
            set x1 [lindex $row $xcol]
            if {$x >= $x0 && $x <= $x1 && $x1 > $x0} {
                set y0 [lindex $previous $ycol]
                set y1 [lindex $row $ycol]
                return [expr {$y0 + ($x - $x0) * ($y1 - $y0) / ($x1 - $x0)}]
            }
        }
        set previous $row
    }
    error "x = $x outside the data"
}

# first x where y crosses level, the curve taken in order of x
proc measure::crossing {rows xcol ycol level} {
    set rows [lsort -real -index $xcol $rows]
    set previous {}
    foreach row $rows {
        if {$previous ne ""} {
            set y0 [expr {[lindex $previous $ycol] - $level}]
            set y1 [expr {[lindex $row $ycol] - $level}]
            if {$y0 == 0.0} {
                return [lindex $previous $xcol]
            }
            if {$y0 * $y1 < 0.0 || $y1 == 0.0} {
                set x0 [lindex $previous $xcol]
                set x1 [lindex $row $xcol]
                return [expr {$x0 + ($x1 - $x0) * $y0 / ($y0 - $y1)}]
            }
        }
        set previous $row
    }
    error "no crossing of $level"
}

# least-squares slope of y against x over |x - centre| <= half
proc measure::slope {rows xcol ycol centre half} {
    set n 0
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach row $rows {
        set x [expr {[lindex $row $xcol] - $centre}]
        if {abs($x) > $half} {
            continue
        }
        set y [lindex $row $ycol]
        incr n
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$n * $sxx - $sx * $sx}]
    if {$n < 2 || $denominator == 0.0} {
        error "fewer than two points within $half of $centre"
    }
    return [expr {($n * $sxy - $sx * $sy) / $denominator}]
}

# uniform table from a curve: n points from x0 in steps of dx
proc measure::resample {rows xcol ycol x0 dx n} {
    set table {}
    for {set k 0} {$k < $n} {incr k} {
        lappend table [measure::at $rows $xcol $ycol [expr {$x0 + $k * $dx}]]
    }
    return $table
}

proc measure::column_range {rows column} {
    set values [lsort -real [lmap row $rows {lindex $row $column}]]
    return [list [lindex $values 0] [lindex $values end]]
}

# first stage from its output current against vd = inp - fb, n1 held:
# gm1 at the zero crossing, the two slew currents and the input offset
proc measure::first_stage {rows} {
    set zero [measure::crossing $rows 0 1 0.0]
    set gm1 [expr {-[measure::slope $rows 0 1 $zero 0.0101]}]
    if {$gm1 <= 0.0} {
        error "first-stage current does not fall as inp rises"
    }
    lassign [measure::column_range $rows 1] low high
    return [dict create gm1 $gm1 isrc $high isnk [expr {-$low}] vd0 $zero]
}

# first-stage current against fb, n1 held, over frequency (rows: f, fb and i(vn1) as
# real and imaginary parts), fitted as gm1 f(s) with f = (a + (1 - a) / (1 + s tm)) / (1 + s t2):
# the mirror half lags by its gate pole
proc measure::first_stage_dynamics {rows gm1} {
    set pi2 [expr {2.0 * acos(-1.0)}]
    set response {}
    foreach row $rows {
        lassign $row frequency fb_re fb_im i_re i_im
        set magnitude [expr {$gm1 * ($fb_re * $fb_re + $fb_im * $fb_im)}]
        if {$magnitude == 0.0} {
            error "no fb drive at $frequency Hz"
        }
        lappend response [list [expr {$pi2 * $frequency}] \
            [expr {($i_re * $fb_re + $i_im * $fb_im) / $magnitude}] \
            [expr {($i_im * $fb_re - $i_re * $fb_im) / $magnitude}]]
    }
    if {[llength $response] < 3} {
        error "fewer than three frequencies"
    }
    set best {}
    for {set k2 0} {$k2 <= 30} {incr k2} {
        set t2 [expr {$k2 * 0.05e-9}]
        for {set km 2} {$km <= 200} {incr km} {
            set tm [expr {$km * 0.1e-9}]
            # y = h (1 + s t2) - m and x = 1 - m, with m = 1 / (1 + s tm): a from least squares
            set sxy 0.0
            set sxx 0.0
            set terms {}
            foreach point $response {
                lassign $point w h_re h_im
                set d [expr {1.0 + ($w * $tm) ** 2}]
                set m_re [expr {1.0 / $d}]
                set m_im [expr {-$w * $tm / $d}]
                set y_re [expr {$h_re - $w * $t2 * $h_im - $m_re}]
                set y_im [expr {$h_im + $w * $t2 * $h_re - $m_im}]
                set x_re [expr {1.0 - $m_re}]
                set x_im [expr {-$m_im}]
                set sxy [expr {$sxy + $x_re * $y_re + $x_im * $y_im}]
                set sxx [expr {$sxx + $x_re * $x_re + $x_im * $x_im}]
                lappend terms [list $x_re $x_im $y_re $y_im [expr {1.0 + ($w * $t2) ** 2}]]
            }
            set a [expr {$sxy / $sxx}]
            set error_sum 0.0
            foreach term $terms {
                lassign $term x_re x_im y_re y_im scale
                set error_sum [expr {$error_sum + (($a * $x_re - $y_re) ** 2 + ($a * $x_im - $y_im) ** 2) / $scale}]
            }
            if {$best eq "" || $error_sum < [lindex $best 0]} {
                set best [list $error_sum $a $tm $t2]
            }
        }
    }
    lassign $best error_sum a tm t2
    if {$a < 0.0 || $a > 1.0 || $error_sum / [llength $response] > 0.01} {
        error "the first stage fits no mirror pole: a $a, residual $error_sum"
    }
    return [dict create direct $a tau_mirror $tm tau_stage $t2]
}

# Kirchhoff at g and across the nulling resistor with n1 driven (1 V, g held):
# i(vg) = -gm7 + j w cc nc, nc = 1 / (1 + j w rc cc), i(vn1) = -(j w c1 + j w cc nc + go1)
proc measure::compensation {w nc_re nc_im ig_re ig_im i1_re i1_im} {
    if {$nc_re <= 0.0 || $w <= 0.0} {
        error "nc out of range"
    }
    set cc [expr {$ig_im / ($w * $nc_re)}]
    set gm7 [expr {-$ig_re - $w * $cc * $nc_im}]
    # rho = (1 - nc) / nc = j w rc cc
    set denominator [expr {$nc_re * $nc_re + $nc_im * $nc_im}]
    set rho_im [expr {(-$nc_im * $nc_re - (1.0 - $nc_re) * $nc_im) / $denominator}]
    set rc [expr {$rho_im / ($w * $cc)}]
    set c1 [expr {(-$i1_im - $w * $cc * $nc_re) / $w}]
    if {$cc <= 0.0 || $rc <= 0.0 || $gm7 <= 0.0 || $c1 <= 0.0} {
        error "compensation out of range: cc $cc rc $rc gm7 $gm7 c1 $c1"
    }
    return [dict create cc $cc gm7 $gm7 rc $rc c1 $c1]
}

# a node fed by 1 A of ac current, vout held: its coupling capacitance to vout
# (the current into the vout source), its total capacitance and its resistance
proc measure::coupled_node {w z_re z_im io_re io_im} {
    set magnitude [expr {$z_re * $z_re + $z_im * $z_im}]
    if {$magnitude == 0.0} {
        error "node impedance zero"
    }
    set y_re [expr {$z_re / $magnitude}]
    set y_im [expr {-$z_im / $magnitude}]
    # io = j w c z
    set coupling [expr {($io_im * $z_re - $io_re * $z_im) / $magnitude / $w}]
    set total [expr {$y_im / $w}]
    if {$y_re <= 0.0 || $coupling <= 0.0 || $total < $coupling} {
        error "coupled node out of range"
    }
    return [dict create coupling $coupling total $total r [expr {1.0 / $y_re}]]
}

# a node that relaxes to its reference with tau, pushed by the supply: x = -kv vin s tau / (1 + s tau),
# kv from x at one frequency (vin = 1)
proc measure::lag_coupling {w tau x_re x_im} {
    if {$w <= 0.0 || $tau <= 0.0} {
        error "lag coupling needs a frequency and a time constant"
    }
    # -kv = x (1 + s tau) / (s tau) = x (1 - j / (w tau))
    set wt [expr {$w * $tau}]
    return [expr {-($x_re + $x_im / $wt)}]
}

# pulled samples of a step response: rows of time (ns) and vout (V)
# undershoot from the level just before the step, settling to within 10 mV of the
# level before the release, and the drift over the 0.5 us before the step
proc measure::step_response {rows t_step t_release} {
    set before {}
    set v_min {}
    set high {}
    set low {}
    set final_sum 0.0
    set final_count 0
    foreach row $rows {
        lassign $row t v
        if {$t >= $t_step - 500.0 && $t <= $t_step} {
            if {$high eq "" || $v > $high} { set high $v }
            if {$low eq "" || $v < $low} { set low $v }
            set before $v
        }
        if {$t >= $t_step && $t <= $t_step + 1000.0} {
            if {$v_min eq "" || $v < $v_min} { set v_min $v }
        }
        if {$t >= $t_release - 200.0 && $t <= $t_release} {
            set final_sum [expr {$final_sum + $v}]
            incr final_count
        }
    }
    if {$before eq "" || $v_min eq "" || $final_count == 0} {
        error "the response does not cover the step and the release"
    }
    set final [expr {$final_sum / $final_count}]
    set last_out $t_step
    foreach row $rows {
        lassign $row t v
        if {$t > $t_step && $t < $t_release && abs($v - $final) > 0.01} {
            set last_out $t
        }
    }
    return [dict create \
        undershoot_mv [expr {($before - $v_min) * 1000.0}] \
        settle_us [expr {($last_out - $t_step) / 1000.0}] \
        drift_mv [expr {($high - $low) * 1000.0}] \
        v_final $final]
}

# mean of a column over a window of the first column
proc measure::window_mean {rows column from to} {
    set sum 0.0
    set count 0
    foreach row $rows {
        set t [lindex $row 0]
        if {$t >= $from && $t <= $to} {
            set sum [expr {$sum + [lindex $row $column]}]
            incr count
        }
    }
    if {$count == 0} {
        error "no samples from $from to $to"
    }
    return [expr {$sum / $count}]
}

# amplitude and phase of one frequency in a column, over whole periods
proc measure::tone {rows column frequency from to} {
    set period [expr {1.0 / $frequency}]
    set periods [expr {int(floor(($to - $from) / $period + 1e-9))}]
    if {$periods < 1} {
        error "window shorter than one period"
    }
    set end [expr {$from + $periods * $period}]
    set sc 0.0; set ss 0.0; set n 0
    set selected {}
    foreach row $rows {
        set t [lindex $row 0]
        if {$t >= $from && $t < $end} {
            lappend selected $row
        }
    }
    if {[llength $selected] < 8 * $periods} {
        error "too few samples for the tone"
    }
    set mean 0.0
    foreach row $selected {
        set mean [expr {$mean + [lindex $row $column]}]
    }
    set mean [expr {$mean / [llength $selected]}]
    set pi2 [expr {2.0 * acos(-1.0)}]
    foreach row $selected {
        set phase [expr {$pi2 * $frequency * [lindex $row 0]}]
        set y [expr {[lindex $row $column] - $mean}]
        set sc [expr {$sc + $y * cos($phase)}]
        set ss [expr {$ss + $y * sin($phase)}]
        incr n
    }
    set amplitude [expr {2.0 * hypot($sc, $ss) / $n}]
    return $amplitude
}

# the largest value of a list, and its index
proc measure::worst {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set index 0
    set value [lindex $values 0]
    for {set k 1} {$k < [llength $values]} {incr k} {
        if {[lindex $values $k] > $value} {
            set value [lindex $values $k]
            set index $k
        }
    }
    return [list $value $index]
}

# screen of dies, one a row: die, drawn offset (mV), normal output, sense and force (V).
# The drawn offset is the model's vos, at the (-) input, so a buffer reads its negative.
# transfer: how far each read (sense less force) lies from the negative of the die's
# drawn offset; residual: the read times two against the normal output's error, as the
# testmode bench takes it
proc measure::screen {rows} {
    set transfers {}
    set residuals {}
    set reads {}
    set dies {}
    foreach row $rows {
        lassign $row die offset vout sense force
        set read [expr {($sense - $force) * 1000.0}]
        lappend transfers [expr {abs($read + $offset)}]
        lappend residuals [expr {abs(2.0 * $read - ($vout - 1.2) * 1000.0)}]
        lappend reads $read
        lappend dies $die
    }
    lassign [measure::worst $transfers] transfer transfer_index
    lassign [measure::worst $residuals] residual residual_index
    lassign [measure::spread $reads] mean sigma
    return [dict create dies [llength $rows] \
        transfer_mv $transfer transfer_die [lindex $dies $transfer_index] \
        worst_mv $residual worst_die [lindex $dies $residual_index] read_sigma_mv $sigma]
}

# y at frequency f on a curve of rows (frequency, y), linear in log frequency
proc measure::log_at {rows f} {
    if {$f <= 0.0} {
        error "frequency $f"
    }
    set logged {}
    foreach row $rows {
        lassign $row frequency y
        if {$frequency <= 0.0} {
            error "frequency $frequency in the sweep"
        }
        lappend logged [list [expr {log10($frequency)}] $y]
    }
    return [measure::at $logged 0 1 [expr {log10($f)}]]
}

# signed offset of one mismatch sample of the ea_block bench, from its run log:
# the buffer's output less its input, in mV
proc measure::sample_offset {text} {
    foreach name {vo vi} {
        set found {}
        foreach line [split $text \n] {
            if {[regexp "^\\s*$name\\s*=\\s*(\\S+)" $line -> value]} {
                set found $value
            }
        }
        if {$found eq "" || ![measure::number $found]} {
            error "no $name in the sample's log"
        }
        set $name $found
    }
    return [expr {($vo - $vi) * 1000.0}]
}

# mean and sigma of signed samples
proc measure::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        error "fewer than two samples"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / $count}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

# time constant of a single pole from its response at one frequency, h = k / (1 + j w tau)
proc measure::single_pole {w h_re h_im} {
    if {$w <= 0.0 || $h_re <= 0.0} {
        error "no single-pole response: $h_re $h_im"
    }
    set tau [expr {-$h_im / ($w * $h_re)}]
    if {$tau <= 0.0} {
        error "the response leads: $h_re $h_im"
    }
    return $tau
}

# series resistance of a gate, the real part of its impedance; y is the gate's
# admittance as the current into the driving source reads it (so its sign is turned)
proc measure::series_resistance {y_re y_im} {
    set magnitude [expr {$y_re * $y_re + $y_im * $y_im}]
    if {$magnitude == 0.0} {
        error "no gate current"
    }
    set r [expr {-$y_re / $magnitude}]
    if {$r <= 0.0 || $y_im >= 0.0} {
        error "gate admittance out of range: $y_re $y_im"
    }
    return $r
}

# series capacitance behind that resistance, from the same current at w
proc measure::series_capacitance {w y_re y_im} {
    set magnitude [expr {$y_re * $y_re + $y_im * $y_im}]
    if {$magnitude == 0.0 || $w <= 0.0} {
        error "no current into the node"
    }
    if {$y_re >= 0.0 || $y_im >= 0.0} {
        error "node admittance out of range: $y_re $y_im"
    }
    return [expr {-$magnitude / ($w * $y_im)}]
}

# a current into the substrate pin with the body's resistance taken out: the inner
# body carries the substrate current as well as its capacitances, and that current
# reaches the pin through rbody and cbody, so a drive's current i becomes
# i / (1 + rbody y), y being the pin's own current with the pin driven
proc measure::behind_body {rbody body_re body_im i_re i_im} {
    if {$rbody <= 0.0} {
        error "no body resistance: $rbody"
    }
    set d_re [expr {1.0 + $rbody * $body_re}]
    set d_im [expr {$rbody * $body_im}]
    set magnitude [expr {$d_re * $d_re + $d_im * $d_im}]
    if {$magnitude == 0.0} {
        error "the body's own current cancels its resistance"
    }
    return [list [expr {($i_re * $d_re + $i_im * $d_im) / $magnitude}] \
        [expr {($i_im * $d_re - $i_re * $d_im) / $magnitude}]]
}

# capacitance of a node from its own driving source's current at w; a conductance
# beside it does not enter
proc measure::shunt_capacitance {w y_re y_im} {
    if {$w <= 0.0 || $y_im >= 0.0} {
        error "node admittance out of range: $y_re $y_im"
    }
    return [expr {-$y_im / $w}]
}

# what the pass device's source current carries at w beyond the model's gate behind
# rg and body behind rbody, to first order in w: ksg with the gate driven, kss with
# the source driven; sg and ss are the source's currents, gm is the real part of sg
proc measure::source_residual {w eta rg rbody cgs cgg cgb csb sg_re sg_im ss_re ss_im} {
    if {$w <= 0.0 || $ss_re >= 0.0 || $sg_re + $ss_re >= 0.0} {
        error "source currents out of range: $sg_re $ss_re"
    }
    set gm [expr {max($sg_re, 0.0)}]
    set model_sg [expr {$cgs - $gm * $rg * $cgg + $gm * $eta * $rbody * $cgb}]
    set model_ss [expr {$gm * $rg * $cgs + $gm * $eta * $rbody * $csb - $cgs - $csb}]
    return [dict create ksg [expr {$sg_im / $w - $model_sg}] kss [expr {$ss_im / $w - $model_ss}]]
}

# the soft-start device's lead over the (+) input: sweeps of vsoft (rows of vsoft, fb,
# inp and the first stage's current), each at its own fb. The sweep at the highest fb
# gives the current at the operating point; in every other, the vsoft at which the
# current returns to it gives x = vsoft - inp and the lead fb - fb_ref - x. The top
# of the sweeps adds the point where the lead has gone (x at its top, lead -x).
proc measure::soft_lead {sweeps} {
    if {[llength $sweeps] < 3} {
        error "fewer than three vsoft sweeps"
    }
    set sweeps [lmap pair [lsort -real -decreasing -index 0 [lmap rows $sweeps {
        list [lindex $rows 0 1] $rows
    }]] {lindex $pair 1}]
    set reference [lsort -real -index 0 [lindex $sweeps 0]]
    set fb_ref [lindex $reference end 1]
    set inp [lindex $reference end 2]
    set current [lindex $reference end 3]
    set top [expr {[lindex $reference end 0] - $inp}]
    set points [list [list $top [expr {-$top}]]]
    foreach rows [lrange $sweeps 1 end] {
        set x [expr {[measure::crossing $rows 0 3 $current] - [lindex $rows 0 2]}]
        lappend points [list $x [expr {[lindex $rows 0 1] - $fb_ref - $x}]]
    }
    set points [lsort -real -index 0 $points]
    if {[lindex $points 0 1] <= 0.0} {
        error "the soft-start device leads by [lindex $points 0 1] V at most"
    }
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        if {[lindex $b 0] <= [lindex $a 0] || [lindex $b 1] > [lindex $a 1]} {
            error "the soft-start lead does not fall with vsoft: $a $b"
        }
    }
    return $points
}

# capacitance that carries a node's swing into a held node: the imaginary part of
# the held source's current over the node's voltage, at w
proc measure::feedthrough {w v_re v_im i_re i_im} {
    set magnitude [expr {$v_re * $v_re + $v_im * $v_im}]
    if {$magnitude == 0.0 || $w <= 0.0} {
        error "the driven node does not move"
    }
    set c [expr {($i_im * $v_re - $i_re * $v_im) / $magnitude / $w}]
    if {$c <= 0.0} {
        error "feedthrough out of range: $c"
    }
    return $c
}

# supply at which the bias core releases the soft start: rows of vin and rst on a
# rising ramp; rst rises with vin until the core runs, then falls; the first vin where
# rst is under half its highest value so far, once that has passed 50 mV. At ss_cold
# rst climbs again near the end of the 1 us ramp, so the first release is taken, not
# the fall after the highest point.
proc measure::release {rows} {
    set peak 0.0
    foreach row $rows {
        lassign $row vin rst
        if {$rst > $peak} {
            set peak $rst
        } elseif {$peak >= 0.05 && $rst < $peak / 2.0} {
            return $vin
        }
    }
    if {$peak < 0.05} {
        error "the reset never rises"
    }
    error "the reset never falls"
}

# power-up of the model or the transistors: rows of time and vout; the highest output
proc measure::peak {rows column} {
    set high {}
    foreach row $rows {
        set v [lindex $row $column]
        if {$high eq "" || $v > $high} {
            set high $v
        }
    }
    if {$high eq ""} {
        error "no samples"
    }
    return $high
}
