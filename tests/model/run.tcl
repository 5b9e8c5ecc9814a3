#!/usr/bin/env tclsh
# Runs the model bench's measurements on tests/cases/model_*. A case names its
# measurement ("# measure KIND ARGS"), states "# expect NAME VALUE TOLERANCE" for each
# figure, or "# expect-fail" when the measurement must refuse its input. Signals with a
# closed form (the first stage's tanh, a tone) are made here.

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root model model_measure.tcl]
source [file join $root model model_params.tcl]
set cases [file join $root tests cases]
set passed 0
set failed 0

proc check {name got expected} {
    global passed failed
    set problems {}
    if {[dict exists $expected fail]} {
        if {![dict exists $got error]} {
            lappend problems "the measurement accepted its input"
        }
    } elseif {[dict exists $got error]} {
        lappend problems "the measurement refused its input: [dict get $got error]"
    } else {
        foreach {figure value tolerance} [dict get $expected figures] {
            if {![dict exists $got $figure]} {
                lappend problems "$figure not measured"
            } elseif {abs([dict get $got $figure] - $value) > $tolerance} {
                lappend problems "$figure = [dict get $got $figure], expected $value +/- $tolerance"
            }
        }
    }
    if {[llength $problems]} {
        puts "FAIL $name: [join $problems {; }]"
        incr failed
    } else {
        puts "ok   $name"
        incr passed
    }
}

proc measure_case {path kind arguments} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    switch -- $kind {
        step {
            return [measure::step_response [measure::read_columns $path 5] 3000.0 5000.0]
        }
        read {
            set sense [measure::window_mean [measure::read_columns $path 5] 2 9500.0 10000.0]
            return [dict create sense_offset_mv [expr {($sense - 1.2) * 1000.0}]]
        }
        figure {
            set name [lindex $arguments 0]
            return [dict create $name [measure::figure $text $name]]
        }
        echoed {
            set found [measure::echoed $text {*}$arguments]
            return [dict create lines [llength $found] first [lindex $found 0 1]]
        }
        compensation {
            return [measure::compensation {*}[lindex [measure::read_columns $path 7 1] 0]]
        }
        node {
            return [measure::coupled_node {*}[lindex [measure::read_columns $path 5 1] 0]]
        }
        screen {
            return [measure::screen [measure::read_columns $path 5]]
        }
    }
    error "unknown measurement $kind"
}

# cases from files
foreach path [lsort [glob -directory $cases model_*.txt]] {
    set name [file rootname [file tail $path]]
    set expected [dict create figures {}]
    set kind {}
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[regexp {^#\s*measure\s+(\S+)\s*(.*)$} $line -> kind arguments]} {
        } elseif {[regexp {^#\s*expect\s+(\S+)\s+(\S+)\s+(\S+)} $line -> figure value tolerance]} {
            dict lappend expected figures $figure $value $tolerance
        } elseif {[regexp {^#\s*expect-fail} $line]} {
            dict set expected fail 1
        }
    }
    close $handle
    if {$kind eq "" || (![dict exists $expected fail] && [llength [dict get $expected figures]] == 0)} {
        puts "FAIL $name: the case names no measurement or states no expectation"
        incr failed
        continue
    }
    if {[catch {measure_case $path $kind $arguments} got]} {
        set got [dict create error $got]
    }
    check $name $got $expected
}

# a mismatch sample's offset from its log, and the spread of signed samples
foreach {name expected} {
    model_offset_log_known {figures {offset_mv -2.5 1e-9}}
    model_offset_log_missing {fail 1}
    model_offset_log_garbled {fail 1}
} {
    if {[catch {
        set handle [open [file join $cases $name.log]]
        set text [read $handle]
        close $handle
        dict create offset_mv [measure::sample_offset $text]
    } got]} {
        set got [dict create error $got]
    }
    check $name $got $expected
}
if {[catch {lassign [measure::spread {1.0 3.0 1.0 3.0}] mean sigma; dict create mean $mean sigma $sigma} got]} {
    set got [dict create error $got]
}
check model_spread_known $got [dict create figures {mean 2.0 1e-12 sigma 1.1547005 1e-6}]
if {[catch {measure::spread {1.0}} got]} {
    set got [dict create error $got]
}
check model_spread_one $got [dict create fail 1]

# tables for the model: a line y = 2 x + 1 on a 0.05 grid inside its data, and a
# node swept by current injection, read against its level at zero injection
set line {}
for {set k 0} {$k <= 20} {incr k} {
    set x [expr {0.013 + $k * 0.0245}]
    lappend line [list $x [expr {2.0 * $x + 1.0}]]
}
if {[catch {
    set table [params::uniform $line 0 1 0.05]
    dict create x0 [dict get $table x0] count [llength [dict get $table values]] \
        first [lindex [dict get $table values] 0] last [lindex [dict get $table values] end]
} got]} {
    set got [dict create error $got]
}
check model_table_line $got [dict create figures {x0 0.05 1e-12 count 10 0 first 1.1 1e-9 last 2.0 1e-9}]
set injected {}
for {set k -5} {$k <= 5} {incr k} {
    set current [expr {$k * 1e-6}]
    set node [expr {2.3 + $current * 2e4}]
    lappend injected [list $current $node [expr {1e-4 - 2e-3 * ($node - 2.3)}]]
}
if {[catch {
    set table [params::deviation $injected]
    set values [dict get $table values]
    dict create x0 [dict get $table x0] first [lindex $values 0] last [lindex $values end]
} got]} {
    set got [dict create error $got]
}
check model_table_deviation $got [dict create figures {x0 -0.1 1e-9 first 2e-4 1e-12 last -2e-4 1e-12}]
set written [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_params_[pid].txt]
if {[catch {
    params::write [dict create gm1 1.5e-4 pass [params::table 0.3 0.005 {0.0 1e-6 2e-6}] report {}] $written
    set back [params::read $written]
    dict create gm1 [dict get $back gm1] x0 [dict get $back pass x0] third [dict get $back pass points 2]
} got]} {
    set got [dict create error $got]
}
file delete $written
check model_params_file $got [dict create figures {gm1 1.5e-4 1e-15 x0 0.3 1e-12 third 2e-6 1e-15}]

# missing file
if {[catch {measure::read_columns [file join $cases model_no_such_case.txt] 5} got]} {
    set got [dict create error $got]
}
check model_missing_file $got [dict create fail 1]

# first stage: i = -itail tanh(gm1 (vd - vd0) / itail), itail = 20 uA, over +/-0.4 V (the
# plateaus read 19.90 uA there), and the same with the inputs swapped
proc tanh_rows {sign} {
    set rows {}
    for {set k -40} {$k <= 40} {incr k} {
        set vd [expr {$k * 0.01}]
        lappend rows [list $vd [expr {-$sign * 20e-6 * tanh(150e-6 * ($vd + 0.5e-3) / 20e-6)}]]
    }
    return $rows
}
if {[catch {measure::first_stage [tanh_rows 1]} got]} {
    set got [dict create error $got]
}
check model_first_stage_known $got [dict create figures \
    {gm1 150e-6 0.5e-6 isrc 19.900e-6 0.01e-6 isnk 19.902e-6 0.01e-6 vd0 -0.5e-3 1e-6}]
if {[catch {measure::first_stage [tanh_rows -1]} got]} {
    set got [dict create error $got]
}
check model_first_stage_swapped $got [dict create fail 1]

# first-stage lag: i(vn1) = gm1 fb (a + (1 - a) / (1 + s tm)) / (1 + s t2), fb at 0.5 V
proc lag_rows {a tm t2} {
    set rows {}
    foreach frequency {1e6 3e6 1e7 3e7 1e8 3e8} {
        set w [expr {2.0 * acos(-1.0) * $frequency}]
        # m = 1 / (1 + j w tm), h = (a + (1 - a) m) / (1 + j w t2)
        set d [expr {1.0 + ($w * $tm) ** 2}]
        set n_re [expr {$a + (1.0 - $a) / $d}]
        set n_im [expr {-(1.0 - $a) * $w * $tm / $d}]
        set e [expr {1.0 + ($w * $t2) ** 2}]
        set h_re [expr {($n_re + $n_im * $w * $t2) / $e}]
        set h_im [expr {($n_im - $n_re * $w * $t2) / $e}]
        lappend rows [list $frequency 0.5 0.0 [expr {150e-6 * 0.5 * $h_re}] [expr {150e-6 * 0.5 * $h_im}]]
    }
    return $rows
}
if {[catch {measure::first_stage_dynamics [lag_rows 0.5 4e-9 0.5e-9] 150e-6} got]} {
    set got [dict create error $got]
}
check model_lag_known $got [dict create figures {direct 0.5 0.005 tau_mirror 4e-9 0.05e-9 tau_stage 0.5e-9 0.03e-9}]
if {[catch {measure::first_stage_dynamics [lag_rows 0.5 8e-9 0.5e-9] 150e-6} got]} {
    set got [dict create error $got]
}
check model_lag_double $got [dict create figures {tau_mirror 8e-9 0.05e-9}]
if {[catch {measure::first_stage_dynamics [lag_rows 0.5 4e-9 0.5e-9] -150e-6} got]} {
    set got [dict create error $got]
}
check model_lag_sign $got [dict create fail 1]

# a tone of 2 mV at 1 MHz over 3 us, with a 1.2 V offset; and at 4 mV
proc tone_rows {amplitude} {
    set rows {}
    for {set k 0} {$k <= 3000} {incr k} {
        set t [expr {$k * 1.0}]
        lappend rows [list $t [expr {1.2 + $amplitude * sin(2.0 * acos(-1.0) * 1e-3 * $t + 0.3)}]]
    }
    return $rows
}
if {[catch {dict create amplitude [measure::tone [tone_rows 2e-3] 1 1e-3 0.0 3000.0]} got]} {
    set got [dict create error $got]
}
check model_tone_known $got [dict create figures {amplitude 2e-3 1e-6}]
if {[catch {dict create amplitude [measure::tone [tone_rows 4e-3] 1 1e-3 0.0 3000.0]} got]} {
    set got [dict create error $got]
}
check model_tone_double $got [dict create figures {amplitude 4e-3 2e-6}]
if {[catch {measure::tone [tone_rows 2e-3] 1 1e-3 0.0 500.0} got]} {
    set got [dict create error $got]
}
check model_tone_short $got [dict create fail 1]


# a result or the error it raised
proc attempt {script} {
    if {[catch {uplevel 1 $script} got]} {
        return [dict create error $got]
    }
    return $got
}

# single pole: tau = 50 ns read at 1 MHz, and twice that; a leading response fails
set w [expr {2.0 * acos(-1.0) * 1e6}]
foreach {name tau} {model_pole_known 50e-9 model_pole_double 100e-9} {
    set wt [expr {$w * $tau}]
    set got [attempt {dict create tau [measure::single_pole $w [expr {1.0 / (1.0 + $wt * $wt)}] [expr {-$wt / (1.0 + $wt * $wt)}]]}]
    check $name $got [dict create figures [list tau $tau 1e-12]]
}
check model_pole_leading [attempt {measure::single_pole $w 0.9 0.3}] [dict create fail 1]
check model_pole_no_drive [attempt {measure::single_pole $w 0.0 -0.3}] [dict create fail 1]

# gate series resistance: 40 Ohm ahead of 10 pF at 100 MHz, read from the driving
# source's current (the gate's admittance turned); twice the resistance; a source that
# delivers power fails
proc gate_current {r c f} {
    set w [expr {2.0 * acos(-1.0) * $f}]
    # y = j w c / (1 + j w r c)
    set x [expr {$w * $r * $c}]
    set y_re [expr {$w * $c * $x / (1.0 + $x * $x)}]
    set y_im [expr {$w * $c / (1.0 + $x * $x)}]
    return [list [expr {-$y_re}] [expr {-$y_im}]]
}
check model_gate_r_known [attempt {dict create r [measure::series_resistance {*}[gate_current 40.0 10e-12 1e8]]}] \
    [dict create figures {r 40.0 1e-9}]
check model_gate_r_double [attempt {dict create r [measure::series_resistance {*}[gate_current 80.0 10e-12 1e8]]}] \
    [dict create figures {r 80.0 1e-9}]
check model_gate_r_sign [attempt {measure::series_resistance {*}[lmap v [gate_current 40.0 10e-12 1e8] {expr {-$v}}]}] \
    [dict create fail 1]

# body node: 280 Ohm ahead of 5 pF at 30 MHz, read as resistance and capacitance
# from one current; twice the capacitance; a source that delivers power fails
check model_body_known [attempt {
    set w [expr {2.0 * acos(-1.0) * 3e7}]
    set y [gate_current 280.0 5e-12 3e7]
    dict create r [measure::series_resistance {*}$y] c [measure::series_capacitance $w {*}$y]
}] [dict create figures {r 280.0 1e-9 c 5e-12 1e-20}]
check model_body_double [attempt {
    dict create c [measure::series_capacitance [expr {2.0 * acos(-1.0) * 3e7}] {*}[gate_current 280.0 10e-12 3e7]]
}] [dict create figures {c 10e-12 1e-20}]
check model_body_sign [attempt {
    measure::series_capacitance [expr {2.0 * acos(-1.0) * 3e7}] {*}[lmap v [gate_current 280.0 5e-12 3e7] {expr {-$v}}]
}] [dict create fail 1]

# an inner body behind 270 Ohm with 1 pF to the gate, 3.6 pF to the source and 0.7 pF
# to the drain, and a substrate current into it of 0.12 mS from the gate, -0.15 mS from
# the source and -0.16 mS from itself: the substrate pin's currents at 1 MHz with the
# gate, the source and the pin driven, in closed form, i = (g + j w c) / (1 - r gb + j w r
# ctotal), the pin's own with -j w ctotal; read behind the body, the capacitances come
# back exactly; twice them; a body with no resistance fails
proc body_currents {scale} {
    set w [expr {2.0 * acos(-1.0) * 1e6}]
    set r 270.0
    set total [expr {5.3e-12 * $scale}]
    set d_re [expr {1.0 + 270.0 * 1.6e-4}]
    set d_im [expr {$w * $r * $total}]
    set magnitude [expr {$d_re * $d_re + $d_im * $d_im}]
    set currents {}
    foreach {g c} [list 1.2e-4 [expr {1e-12 * $scale}] -1.5e-4 [expr {3.6e-12 * $scale}] -1.6e-4 [expr {-$total}]] {
        set n_im [expr {$w * $c}]
        lappend currents [expr {($g * $d_re + $n_im * $d_im) / $magnitude}] [expr {($n_im * $d_re - $g * $d_im) / $magnitude}]
    }
    return [list $w $r {*}$currents]
}
proc behind_case {scale} {
    lassign [body_currents $scale] w r g_re g_im s_re s_im b_re b_im
    dict create \
        cgb [measure::feedthrough $w 1.0 0.0 {*}[measure::behind_body $r $b_re $b_im $g_re $g_im]] \
        csb [measure::feedthrough $w 1.0 0.0 {*}[measure::behind_body $r $b_re $b_im $s_re $s_im]] \
        cbody [measure::shunt_capacitance $w {*}[measure::behind_body $r $b_re $b_im $b_re $b_im]]
}
check model_behind_body_known [attempt {behind_case 1.0}] \
    [dict create figures {cgb 1e-12 1e-18 csb 3.6e-12 1e-18 cbody 5.3e-12 1e-18}]
check model_behind_body_double [attempt {behind_case 2.0}] \
    [dict create figures {cgb 2e-12 1e-18 csb 7.2e-12 1e-18 cbody 10.6e-12 1e-18}]
check model_behind_body_no_resistance [attempt {measure::behind_body 0.0 -1.6e-4 -3e-5 1.2e-4 6e-6}] \
    [dict create fail 1]

# body capacitance at 1 MHz: 5 pF behind 280 Ohm, read within 0.05 %; twice the
# capacitance; 1 mS of substrate current's conductance beside it changes nothing; a
# source that delivers power fails
check model_shunt_known [attempt {
    dict create c [measure::shunt_capacitance [expr {2.0 * acos(-1.0) * 1e6}] {*}[gate_current 280.0 5e-12 1e6]]
}] [dict create figures {c 5e-12 5e-16}]
check model_shunt_double [attempt {
    dict create c [measure::shunt_capacitance [expr {2.0 * acos(-1.0) * 1e6}] {*}[gate_current 280.0 10e-12 1e6]]
}] [dict create figures {c 10e-12 5e-15}]
check model_shunt_conductance [attempt {
    lassign [gate_current 280.0 5e-12 1e6] y_re y_im
    dict create c [measure::shunt_capacitance [expr {2.0 * acos(-1.0) * 1e6}] [expr {$y_re - 1e-3}] $y_im]
}] [dict create figures {c 5e-12 5e-16}]
check model_shunt_sign [attempt {
    measure::shunt_capacitance [expr {2.0 * acos(-1.0) * 1e6}] {*}[lmap v [gate_current 280.0 5e-12 1e6] {expr {-$v}}]
}] [dict create fail 1]

# source residual: a pass device with gm 0.1 S, eta 0.2, 36 Ohm ahead of 14 pF of gate
# (11 pF to vout) and 280 Ohm behind its body (1.8 pF to the gate, 2.5 pF to vout),
# whose source carries 2 pF more from the gate and 4 pF more from vout than those;
# twice that; the source's currents with their signs turned fail
proc source_currents {ksg kss} {
    set w [expr {2.0 * acos(-1.0) * 1e6}]
    set sg [expr {11e-12 - 0.1 * 36.0 * 14e-12 + 0.1 * 0.2 * 280.0 * 1.8e-12 + $ksg}]
    set ss [expr {0.1 * 36.0 * 11e-12 + 0.1 * 0.2 * 280.0 * 2.5e-12 - 11e-12 - 2.5e-12 + $kss}]
    return [list $w 0.2 36.0 280.0 11e-12 14e-12 1.8e-12 2.5e-12 0.1 [expr {$w * $sg}] -0.12 [expr {$w * $ss}]]
}
check model_residual_known [attempt {measure::source_residual {*}[source_currents 2e-12 4e-12]}] \
    [dict create figures {ksg 2e-12 1e-18 kss 4e-12 1e-18}]
check model_residual_double [attempt {measure::source_residual {*}[source_currents 4e-12 8e-12]}] \
    [dict create figures {ksg 4e-12 1e-18 kss 8e-12 1e-18}]
check model_residual_sign [attempt {
    lassign [source_currents 2e-12 4e-12] w eta rg rbody cgs cgg cgb csb sg_re sg_im ss_re ss_im
    measure::source_residual $w $eta $rg $rbody $cgs $cgg $cgb $csb [expr {-$sg_re}] $sg_im [expr {-$ss_re}] $ss_im
}] [dict create fail 1]

# soft-start lead: the (+) input is -s ln(exp(-inp/s) + exp(-(vsoft + lead)/s)), s 30 mV,
# inp 0.6 V, and the first stage gives 20 uA tanh((v+ - fb) / 0.1 V); vsoft swept from
# 0.1 to 0.8 V at fb 0.6 V and below. Far below inp the lead reads its value; the sweep
# at fb 0.5 V balances where the lead is lead + s ln(1 - exp(-0.1 V / s)), at x = 0.5 V
# less that less inp; the sweeps in either order; twice the lead; a sweep whose current
# never returns, and two sweeps alone, fail
proc lead_sweeps {lead levels} {
    set sweeps {}
    foreach fb $levels {
        set rows {}
        for {set k 0} {$k <= 350} {incr k} {
            set vsoft [expr {0.1 + $k * 0.002}]
            set vplus [expr {-0.03 * log(exp(-0.6 / 0.03) + exp(-($vsoft + $lead) / 0.03))}]
            lappend rows [list $vsoft $fb 0.6 [expr {20e-6 * tanh(($vplus - $fb) / 0.1)}]]
        }
        lappend sweeps $rows
    }
    return $sweeps
}
proc lead_at {points x} {
    return [measure::at $points 0 1 $x]
}
set lead_levels {0.6 0.595 0.59 0.58 0.56 0.53 0.5 0.45 0.4 0.3}
set lead_expected [expr {0.1 + 0.03 * log(1.0 - exp(-0.1 / 0.03))}]
check model_lead_known [attempt {
    set points [measure::soft_lead [lead_sweeps 0.1 $lead_levels]]
    dict create far [lindex $points 0 1] middle [lead_at $points [expr {0.5 - $lead_expected - 0.6}]]
}] [dict create figures [list far 0.1 1e-4 middle $lead_expected 2e-4]]
check model_lead_order [attempt {
    set points [measure::soft_lead [lreverse [lead_sweeps 0.1 $lead_levels]]]
    dict create far [lindex $points 0 1]
}] [dict create figures {far 0.1 1e-4}]
check model_lead_double [attempt {
    set points [measure::soft_lead [lead_sweeps 0.2 $lead_levels]]
    dict create far [lindex $points 0 1]
}] [dict create figures {far 0.2 1e-4}]
check model_lead_no_return [attempt {
    set sweeps [lead_sweeps 0.1 $lead_levels]
    lset sweeps end [lmap row [lindex $sweeps end] {lreplace $row 3 3 25e-6}]
    measure::soft_lead $sweeps
}] [dict create fail 1]
check model_lead_two [attempt {measure::soft_lead [lead_sweeps 0.1 {0.6 0.3}]}] [dict create fail 1]

# feedthrough: 0.8 pF from a node swinging 0.5 V at 30 degrees; against a
# transconductance of 1.5 mS, which carries no imaginary part; a node that does not move
set w [expr {2.0 * acos(-1.0) * 1e8}]
proc swing {c gm} {
    global w
    set v_re [expr {0.5 * cos(0.5236)}]
    set v_im [expr {0.5 * sin(0.5236)}]
    # i = (-gm + j w c) v
    return [list $v_re $v_im [expr {-$gm * $v_re - $w * $c * $v_im}] [expr {-$gm * $v_im + $w * $c * $v_re}]]
}
check model_feedthrough_known [attempt {dict create c [measure::feedthrough $w {*}[swing 0.8e-12 1.5e-3]]}] \
    [dict create figures {c 0.8e-12 1e-18}]
check model_feedthrough_double [attempt {dict create c [measure::feedthrough $w {*}[swing 1.6e-12 1.5e-3]]}] \
    [dict create figures {c 1.6e-12 1e-18}]
check model_feedthrough_still [attempt {measure::feedthrough $w 0.0 0.0 1e-3 1e-3}] [dict create fail 1]
check model_feedthrough_negative [attempt {measure::feedthrough $w {*}[swing -0.8e-12 1.5e-3]}] [dict create fail 1]

# bias release: rst rises to 0.3 V with vin, then falls at 1.3 V (half at 1.325 V);
# the same reset rising to 0.6 V; a reset that never falls, and one that never rises
proc reset_rows {peak fall} {
    set rows {}
    for {set k 0} {$k <= 33} {incr k} {
        set vin [expr {$k * 0.1}]
        if {$vin <= 1.0} {
            set rst [expr {$peak * $vin}]
        } elseif {$vin < $fall} {
            set rst $peak
        } else {
            set rst [expr {max(0.0, $peak - $peak * ($vin - $fall) / 0.05)}]
        }
        lappend rows [list $vin $rst]
    }
    return $rows
}
check model_release_known [attempt {dict create vin [measure::release [reset_rows 0.3 1.3]]}] \
    [dict create figures {vin 1.4 1e-9}]
check model_release_later [attempt {dict create vin [measure::release [reset_rows 0.3 2.0]]}] \
    [dict create figures {vin 2.1 1e-9}]
check model_release_stuck [attempt {measure::release [reset_rows 0.3 9.0]}] [dict create fail 1]

# the same release, with rst climbing again from 2.5 V to 0.6 V at 3.3 V: the first
# release still reads 1.4 V, and with the climb lower than the first peak as well
proc climbing_rows {top} {
    return [lmap row [reset_rows 0.3 1.3] {
        lassign $row vin rst
        list $vin [expr {$vin > 2.5 ? $top * ($vin - 2.5) / 0.8 : $rst}]
    }]
}
check model_release_climb_higher [attempt {dict create vin [measure::release [climbing_rows 0.6]]}] \
    [dict create figures {vin 1.4 1e-9}]
check model_release_climb_lower [attempt {dict create vin [measure::release [climbing_rows 0.2]]}] \
    [dict create figures {vin 1.4 1e-9}]
check model_release_flat [attempt {measure::release [reset_rows 0.0 1.3]}] [dict create fail 1]

# peak of a column, the highest first and last
check model_peak_first [attempt {dict create v [measure::peak {{0 1.25} {1 1.2} {2 1.19}} 1]}] \
    [dict create figures {v 1.25 1e-12}]
check model_peak_last [attempt {dict create v [measure::peak {{0 1.19} {1 1.2} {2 1.25}} 1]}] \
    [dict create figures {v 1.25 1e-12}]
check model_peak_empty [attempt {measure::peak {} 1}] [dict create fail 1]

# rejection curve read in log frequency: 60 dB at 10 kHz falling 20 dB a decade,
# read at 100 kHz and 31.6 kHz; outside the sweep fails
set curve {{1e3 80.0} {1e4 60.0} {1e5 40.0} {1e6 20.0}}
check model_log_at_known [attempt {dict create db [measure::log_at $curve 1e5]}] [dict create figures {db 40.0 1e-9}]
check model_log_at_between [attempt {dict create db [measure::log_at $curve 31622.7766]}] [dict create figures {db 50.0 1e-6}]
check model_log_at_outside [attempt {measure::log_at $curve 1e7}] [dict create fail 1]

# named echoes: two paths read, a garbled name and a missing value refused
set text "ac_path ref 0.9 -0.29\nac_path div 26556 -8340\n"
check model_paths_known [attempt {
    set found [measure::echoed_words $text ac_path 3]
    dict create count [llength $found] div [lindex $found 1 1]
}] [dict create figures {count 2 0 div 26556 1e-9}]
check model_paths_garbled [attempt {measure::echoed_words "ac_path 2ref 0.9 -0.29\n" ac_path 3}] [dict create fail 1]
check model_paths_short [attempt {measure::echoed_words "ac_path ref 0.9\n" ac_path 3}] [dict create fail 1]
check model_paths_none [attempt {measure::echoed_words "ac_gate 1 2 3\n" ac_path 3}] [dict create fail 1]

# range select as signoff sets it: unset or 0 is the 1.20 V range, 1 (or 1.0) the 0.90 V
# range; any other value fails
foreach {name value range target} {
    model_range_unset "" 0 1.2
    model_range_high 0 0 1.2
    model_range_low 1 1 0.9
    model_range_low_real 1.0 1 0.9
} {
    check $name [attempt {
        set selected [params::range $value]
        dict create range $selected target [params::target $selected]
    }] [dict create figures [list range $range 0 target $target 1e-12]]
}
foreach {name value} {model_range_two 2 model_range_half 0.5 model_range_word high} {
    check $name [attempt {params::range $value}] [dict create fail 1]
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
