# the model's parameters from the characterisation run, and their file

namespace eval params {
    variable tables {pass cgs cgnd gate_n1 gate_b6 gate_a cgx soft cgb csb ksg kss lead cbody}
    variable pi [expr {acos(-1.0)}]
}

proc params::table {x0 dx values} {
    return [dict create x0 $x0 dx $dx values $values]
}

# rows of two halves of a sweep, each run from the operating point outward
proc params::halves {directory stem columns} {
    set rows [concat \
        [measure::read_columns [file join $directory ${stem}_low.txt] $columns] \
        [measure::read_columns [file join $directory ${stem}_high.txt] $columns]]
    return $rows
}

# a curve on a uniform grid of step dx, inside the data
proc params::uniform {rows xcol ycol dx {offset 0.0} {shift 0.0}} {
    lassign [measure::column_range $rows $xcol] low high
    set first [expr {ceil(($low - $offset) / $dx - 1e-9) * $dx}]
    set count [expr {int(floor(($high - $offset - $first) / $dx + 1e-9)) + 1}]
    if {$count < 2} {
        error "too short a curve for a table"
    }
    set values {}
    foreach y [measure::resample $rows $xcol $ycol [expr {$first + $offset}] $dx $count] {
        lappend values [expr {$y - $shift}]
    }
    return [params::table [expr {$first + $offset}] $dx $values]
}

# gate current against a node's departure from its level at zero injection
proc params::deviation {rows} {
    set level [measure::at $rows 0 1 0.0]
    set current [measure::at $rows 0 2 0.0]
    set moved [lmap row $rows {list [expr {[lindex $row 1] - $level}] [lindex $row 2]}]
    return [params::uniform $moved 0 1 0.02 0.0 $current]
}

# the range select (SIGNOFF_VSEL, empty when no row sets it): 0 for the 1.20 V range,
# 1 for the 0.90 V range
proc params::range {value} {
    if {$value eq ""} {
        return 0
    }
    if {![measure::number $value] || ($value != 0 && $value != 1)} {
        error "the range select is 0 or 1, not $value"
    }
    return [expr {$value == 1 ? 1 : 0}]
}

# the output that the range sets from the 0.6 V reference
proc params::target {range} {
    return [expr {$range ? 0.9 : 1.2}]
}

proc params::characterise {directory text pass_text levels vdd range} {
    variable pi
    set w [expr {2.0 * $pi * 1e6}]
    set vout_op [dict get $levels vout]
    set g_op [dict get $levels g]
    set n1_op [dict get $levels n1]
    set op [measure::echoed_op $text]
    foreach name {beta beta12 beta09 vout_test vcm io vbp} {
        if {![dict exists $op $name]} {
            error "no operating-point value $name"
        }
    }
    set own [expr {$range ? "09" : "12"}]
    set other [expr {$range ? "12" : "09"}]
    if {abs([dict get $op beta] - [dict get $op beta$own]) > 1e-3} {
        error "fb sits at [dict get $op beta] of vout, not on the range's tap ([dict get $op beta$own])"
    }
    if {abs([dict get $op vbp] - [dict get $levels vbp]) > 0.005} {
        error "the open loop found vbp at [dict get $op vbp] V, the step [dict get $levels vbp] V"
    }
    if {abs([dict get $op io] - 1e-3) > 0.05e-3} {
        error "the open loop carries [dict get $op io] A at the 1 mA levels"
    }

    set p [dict create step_ns 0.1 vdd_char $vdd vout_char $vout_op g_char $g_op n1_char $n1_op]
    dict set p beta12 [dict get $op beta12]
    dict set p beta09 [dict get $op beta09]

    # first stage at the normal and the test-mode common mode
    set stage1 [lmap row [params::halves $directory stage1 3] {lrange $row 1 2}]
    set fit [measure::first_stage $stage1]
    dict set p gm1 [dict get $fit gm1]
    dict set p isrc [dict get $fit isrc]
    dict set p isnk [dict get $fit isnk]
    dict set p vos_sys [dict get $fit vd0]
    dict set p vcm_char [dict get $op vcm]
    set test [lmap row [measure::read_columns [file join $directory stage1_test.txt] 3] {lrange $row 1 2}]
    set vd0_test [measure::crossing $test 0 1 0.0]
    set vcm_test [expr {[dict get $op beta] * [dict get $op vout_test] + $vd0_test / 2.0}]
    dict set p kcm [expr {($vd0_test - [dict get $fit vd0]) / ($vcm_test - [dict get $op vcm])}]

    # second stage and the first stage's output conductance against n1
    set stage2 [params::halves $directory stage2 4]
    dict set p go1 [expr {-[measure::slope $stage2 1 3 $n1_op 0.021]}]
    dict set p gate_n1 [params::uniform $stage2 1 2 0.02]

    # xm7b against a, and the pull-up against b6 with vbp held
    dict set p gate_a [params::deviation [params::halves $directory xm7b 3]]
    dict set p gate_b6 [params::deviation [params::halves $directory pullup 3]]

    # follower: current against vgs at vout and 0.1 V below, less the divider
    set follower [params::halves $directory follower 4]
    set vgs_rows [lmap row $follower {list [expr {[lindex $row 1] - $vout_op}] [lindex $row 2]}]
    lassign [measure::column_range $vgs_rows 0] vgs_low
    set i_off [measure::at $vgs_rows 0 1 $vgs_low]
    dict set p gdiv [expr {-$i_off / $vout_op}]
    dict set p pass [params::uniform $vgs_rows 0 1 0.005 0.0 $i_off]
    dict set p go2 [expr {-[measure::slope $follower 1 3 $g_op 0.0051]}]
    set body [measure::read_columns [file join $directory follower_body.txt] 3]
    set vout_low [expr {$vout_op - 0.1}]
    set body_rows [lmap row $body {list [expr {[lindex $row 1] - $vout_low}] [lindex $row 2]}]
    set i_off_low [expr {$i_off * $vout_low / $vout_op}]
    set vgs_at [measure::crossing $vgs_rows 0 1 [expr {5e-3 + $i_off}]]
    set vgs_at_low [measure::crossing $body_rows 0 1 [expr {5e-3 + $i_off_low}]]
    dict set p eta [expr {($vgs_at - $vgs_at_low) / 0.1}]

    # supply paths at dc
    set supply [measure::read_columns [file join $directory supply.txt] 5]
    set supply [lsort -real -index 1 $supply]
    set dv [expr {[lindex $supply end 1] - [lindex $supply 0 1]}]
    if {$dv <= 0.0} {
        error "supply sweep has no span"
    }
    dict set p gds_pass [expr {([lindex $supply end 2] - [lindex $supply 0 2]) / $dv}]
    dict set p gvin_g [expr {([lindex $supply end 3] - [lindex $supply 0 3]) / $dv}]
    dict set p gvin_1 [expr {([lindex $supply end 4] - [lindex $supply 0 4]) / $dv}]

    # compensation from the n1 drive, and the other range's nulling resistor
    set compensation [measure::compensation $w {*}[lindex [measure::echoed $text ac_n1 6] 0]]
    foreach name {cc c1} {
        dict set p $name [dict get $compensation $name]
    }
    dict set p rc$own [dict get $compensation rc]
    set gm7 [dict get $compensation gm7]
    set switched [measure::compensation $w {*}[lindex [measure::echoed $text ac_n1_other 6] 0]]
    dict set p rc$other [dict get $switched rc]

    # the pass device's own gate resistance, and its inner body: resistance to the
    # substrate pin, and the pin's own current over the gate levels at 1 MHz
    set gate_resistance {}
    foreach line [measure::echoed $pass_text pass_rg 3] {
        lassign $line frequency y_re y_im
        lappend gate_resistance [measure::series_resistance $y_re $y_im]
    }
    dict set p rg [expr {[tcl::mathop::+ {*}$gate_resistance] / [llength $gate_resistance]}]
    lassign [lindex [measure::echoed $pass_text pass_bb 3] 0] frequency y_re y_im
    dict set p rbody [measure::series_resistance $y_re $y_im]
    set body [dict create]
    foreach line [measure::echoed $pass_text pass_cb 3] {
        lassign $line dg y_re y_im
        dict set body $dg [list $y_re $y_im]
    }

    # over the gate levels: cgs to vout, the rest of its gate to the ac grounds, the
    # body's whole capacitance and its shares on the gate and on vout, and what the
    # source current carries beyond these at 1 MHz. The substrate current, which
    # grows with the drain voltage in the 0.90 V range, reaches the pin through the
    # body's resistance, so the pin's currents are read behind it.
    set lines [dict create]
    foreach key {pass_gg pass_gs pass_sg pass_ss pass_bg pass_bs} {
        dict set lines $key [measure::echoed $pass_text $key 3]
        if {[llength [dict get $lines $key]] != [llength [dict get $lines pass_gg]]} {
            error "$key and pass_gg differ in length"
        }
    }
    foreach name {cgs cgx cgb csb ksg kss cbody} {
        set pass_rows($name) {}
    }
    set cbody_op {}
    for {set k 0} {$k < [llength [dict get $lines pass_gg]]} {incr k} {
        set dg [lindex [dict get $lines pass_gg] $k 0]
        foreach key {pass_gg pass_gs pass_sg pass_ss pass_bg pass_bs} {
            lassign [lindex [dict get $lines $key] $k] dg_line re im
            if {$dg_line != $dg} {
                error "$key and pass_gg at different gate levels"
            }
            set y($key) [list $re $im]
        }
        set vgs [expr {$g_op + $dg - $vout_op}]
        set cgs [expr {[lindex $y(pass_gs) 1] / $w}]
        set cgg [expr {-[lindex $y(pass_gg) 1] / $w}]
        if {$cgs <= 0.0 || $cgg <= $cgs} {
            error "pass gate capacitance out of range at $dg V: cgg $cgg cgs $cgs"
        }
        if {![dict exists $body $dg]} {
            error "no body reading at $dg V"
        }
        set pin [list [dict get $p rbody] {*}[dict get $body $dg]]
        set cgb [measure::feedthrough $w 1.0 0.0 {*}[measure::behind_body {*}$pin {*}$y(pass_bg)]]
        set csb [measure::feedthrough $w 1.0 0.0 {*}[measure::behind_body {*}$pin {*}$y(pass_bs)]]
        set cbody [measure::shunt_capacitance $w {*}[measure::behind_body {*}$pin {*}[dict get $body $dg]]]
        if {$dg == 0} {
            set cbody_op $cbody
        }
        if {$cgb + $csb >= $cbody} {
            error "the pass device's body couplings exceed its capacitance at $dg V"
        }
        set residual [measure::source_residual $w [dict get $p eta] [dict get $p rg] \
            [dict get $p rbody] $cgs $cgg $cgb $csb {*}$y(pass_sg) {*}$y(pass_ss)]
        lappend pass_rows(cgs) [list $vgs $cgs]
        lappend pass_rows(cgx) [list $vgs [expr {$cgg - $cgs}]]
        lappend pass_rows(cgb) [list $vgs $cgb]
        lappend pass_rows(csb) [list $vgs $csb]
        lappend pass_rows(ksg) [list $vgs [dict get $residual ksg]]
        lappend pass_rows(kss) [list $vgs [dict get $residual kss]]
        lappend pass_rows(cbody) [list $vgs $cbody]
    }
    if {$cbody_op eq ""} {
        error "no body reading at the operating point"
    }
    set cgs_rows $pass_rows(cgs)
    set cgx_rows $pass_rows(cgx)

    # the gate node's own capacitance to ground: with g and vout driven together the
    # pass device's cgs carries nothing, so the rest of its gate and cc come out
    set alone [measure::echoed $text ac_g 7]
    set both [measure::echoed $text ac_gout 5]
    if {[llength $alone] != [llength $both] || [llength $both] != [llength $cgx_rows]} {
        error "ac_g, ac_gout and the pass run differ in length"
    }
    set cgnd_rows {}
    foreach line_alone $alone line_both $both cgx_row $cgx_rows {
        lassign $line_alone dg nc_re nc_im ig_re ig_im gm_re gm_im
        lassign $line_both dg_both ig2_re ig2_im io_re io_im
        set vgs [expr {$g_op + $dg - $vout_op}]
        if {$dg != $dg_both || abs($vgs - [lindex $cgx_row 0]) > 1e-9} {
            error "ac_g, ac_gout and the pass run at different gate levels"
        }
        set ground [expr {-$ig2_im / $w - [dict get $p cc] * (1.0 - $nc_re) - [lindex $cgx_row 1]}]
        if {$ground <= 0.0} {
            error "no gate-node capacitance left beside the pass device at $dg V"
        }
        lappend cgnd_rows [list $vgs $ground]
    }

    # the output node with the follower off (the lowest gate level), b6 and a held
    lassign [lindex $both 0] dg_off ig2_re ig2_im io_re io_im
    if {$dg_off > -0.3} {
        error "no gate level with the follower off"
    }
    set c_out_off [expr {-$io_im / $w}]
    foreach name {cgs cgx cgb csb ksg kss cbody} {
        dict set p $name [params::uniform $pass_rows($name) 0 1 0.05 [expr {$g_op - $vout_op}]]
    }
    dict set p cgnd [params::uniform $cgnd_rows 0 1 0.05 [expr {$g_op - $vout_op}]]

    # the first stage's lag, from fb driven
    set outputs [measure::echoed $text ac_out 11]
    set rows [lmap line $outputs {list [lindex $line 0] {*}[lrange $line 7 10]}]
    set dynamics [measure::first_stage_dynamics $rows [dict get $p gm1]]
    dict set p first_direct [dict get $dynamics direct]
    dict set p tau_mirror [dict get $dynamics tau_mirror]
    dict set p tau_stage [dict get $dynamics tau_stage]

    # b6 and a: coupling to vout, node capacitance and resistance
    set b6 [measure::coupled_node $w {*}[lindex [measure::echoed $text ac_b6 4] 0]]
    dict set p cf [dict get $b6 coupling]
    dict set p cb6 [dict get $b6 total]
    dict set p rb6 [dict get $b6 r]
    set a [measure::coupled_node $w {*}[lindex [measure::echoed $text ac_a 4] 0]]
    dict set p ca [dict get $a coupling]
    dict set p cat [dict get $a total]
    dict set p ra [dict get $a r]
    dict set p co [expr {$c_out_off - [dict get $p cf] - [dict get $p ca]}]
    lassign [lindex [measure::echoed $text ac_b6g 5] 0] frequency b_re b_im ig_re ig_im
    dict set p cg6 [measure::feedthrough [expr {2.0 * $pi * $frequency}] $b_re $b_im $ig_re $ig_im]

    # soft start: charge current against n1, the lead its device needs over the (+)
    # input, the node's capacitance at 10 MHz, and the supply at which the bias core
    # lets it go on the 1 us ramp
    dict set p soft [params::uniform [params::halves $directory soft 3] 1 2 0.02]
    lassign [lindex [measure::echoed $text ac_soft 2] 0] z_re z_im
    set magnitude [expr {$z_re * $z_re + $z_im * $z_im}]
    dict set p csoft [expr {-$z_im / $magnitude / (2.0 * $pi * 10e6)}]
    if {[dict get $p csoft] <= 0.0} {
        error "soft-start node out of range"
    }
    set sweeps [lmap path [glob -directory $directory lead_*.txt] {measure::read_columns $path 4}]
    dict set p lead [params::uniform [measure::soft_lead $sweeps] 0 1 0.02]
    set start [lmap row [measure::read_columns [file join $directory start.txt] 3] {lrange $row 1 2}]
    dict set p vin_on [measure::release $start]

    # reference filter, divider and test-mode paths, each a single pole at 1 MHz
    set paths [dict create]
    foreach line [measure::echoed_words $text ac_path 3] {
        lassign $line name h_re h_im
        dict set paths $name [measure::single_pole $w $h_re $h_im]
    }
    foreach {name key} [list ref tau_ref div tau_div$own div_other tau_div$other force tau_force \
            fbs tau_fbs sense tau_sense] {
        if {![dict exists $paths $name]} {
            error "no path $name"
        }
        dict set p $key [dict get $paths $name]
    }

    # supply coupling: capacitive at 10 MHz; b6 and a lag their references at 1 MHz,
    # x = -kv vin s tau / (1 + s tau)
    set supply_ac [measure::echoed $text ac_vin 11]
    foreach line $supply_ac {
        lassign $line frequency io_re io_im ig_re ig_im i1_re i1_im b6_re b6_im a_re a_im
        set wf [expr {2.0 * $pi * $frequency}]
        if {abs($frequency - 10e6) < 1.0} {
            dict set p cvin_o [expr {$io_im / $wf}]
            dict set p cvin_g [expr {$ig_im / $wf}]
        } elseif {abs($frequency - 1e6) < 1.0} {
            dict set p kv6 [measure::lag_coupling $wf [expr {[dict get $p rb6] * [dict get $p cb6]}] $b6_re $b6_im]
            dict set p kva [measure::lag_coupling $wf [expr {[dict get $p ra] * [dict get $p cat]}] $a_re $a_im]
        }
    }
    foreach name {cvin_o cvin_g kv6 kva} {
        if {![dict exists $p $name]} {
            error "no supply drive for $name"
        }
    }

    # printed only
    set i7b [lindex [dict get $p gate_a values] 0]
    set i6 [expr {[lindex [dict get $p gate_n1 values] 0] + $i7b}]
    dict set p report [dict create range $range gm7 $gm7 i6 $i6 i7b $i7b \
        cbody $cbody_op \
        vgs_1ma [measure::crossing $vgs_rows 0 1 [expr {1e-3 + $i_off}]] \
        vgs_10ma [measure::crossing $vgs_rows 0 1 [expr {10e-3 + $i_off}]]]
    return $p
}

proc params::write {p path} {
    variable tables
    set handle [open $path w]
    dict for {name value} $p {
        if {$name eq "report"} {
            continue
        }
        if {$name in $tables} {
            puts $handle "${name}_x0 [dict get $value x0]"
            puts $handle "${name}_dx [dict get $value dx]"
            set k 0
            foreach y [dict get $value values] {
                puts $handle "$name\[$k\] $y"
                incr k
            }
        } else {
            puts $handle "$name $value"
        }
    }
    close $handle
}

proc params::read {path} {
    variable tables
    set handle [open $path]
    set p [dict create]
    foreach line [split [::read $handle] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "unreadable line in $path: $line"
        }
        lassign $line name value
        if {[regexp {^(\w+)\[(\d+)\]$} $name -> table k]} {
            dict set p $table points $k $value
        } elseif {[regexp {^(\w+)_(x0|dx)$} $name -> table key] && $table in $tables} {
            dict set p $table $key $value
        } else {
            dict set p $name $value
        }
    }
    close $handle
    return $p
}

# gate charge of the follower from 1 to 10 mA at fixed vout, cgs alone
proc params::charge {p from to} {
    set table [dict get $p cgs]
    set x0 [dict get $table x0]
    set dx [dict get $table dx]
    set rows {}
    set k 0
    foreach y [dict get $table values] {
        lappend rows [list [expr {$x0 + $k * $dx}] $y]
        incr k
    }
    set steps 100
    set sum 0.0
    set h [expr {($to - $from) / $steps}]
    for {set k 0} {$k < $steps} {incr k} {
        set sum [expr {$sum + $h * [measure::at $rows 0 1 [expr {$from + ($k + 0.5) * $h}]]}]
    }
    return $sum
}

proc params::report {p} {
    set extra [dict get $p report]
    set own [expr {[dict get $extra range] ? "09" : "12"}]
    set vgs_1 [dict get $extra vgs_1ma]
    set vgs_10 [dict get $extra vgs_10ma]
    set figures [list \
        gm1_us [expr {[dict get $p gm1] * 1e6}] \
        itail_ua [expr {([dict get $p isrc] + [dict get $p isnk]) / 2.0 * 1e6}] \
        slew_v_per_us [expr {[dict get $p isnk] / [dict get $p cc] * 1e-6}] \
        cc_pf [expr {[dict get $p cc] * 1e12}] \
        rc_kohm [expr {[dict get $p rc$own] / 1e3}] \
        rc_ratio [expr {[dict get $p rc09] / [dict get $p rc12]}] \
        mirror_tau_ns [expr {[dict get $p tau_mirror] * 1e9}] \
        gm7_ms [expr {[dict get $extra gm7] * 1e3}] \
        pullup_ua [expr {[dict get $extra i6] * 1e6}] \
        xm7b_ua [expr {[dict get $extra i7b] * 1e6}] \
        c1_pf [expr {[dict get $p c1] * 1e12}] \
        pullup_coupling [expr {[dict get $p cf] / [dict get $p cb6]}] \
        pullup_tau_us [expr {[dict get $p rb6] * [dict get $p cb6] * 1e6}] \
        xm7b_coupling [expr {[dict get $p ca] / [dict get $p cat]}] \
        cout_pf [expr {[dict get $p co] * 1e12}] \
        vgs_step_mv [expr {($vgs_10 - $vgs_1) * 1e3}] \
        qgs_pc [expr {[params::charge $p $vgs_1 $vgs_10] * 1e12}] \
        body_eta [dict get $p eta] \
        gate_resistance_ohm [dict get $p rg] \
        body_resistance_ohm [dict get $p rbody] \
        body_cap_pf [expr {[dict get $extra cbody] * 1e12}] \
        pullup_feedthrough_pf [expr {[dict get $p cg6] * 1e12}] \
        soft_cap_pf [expr {[dict get $p csoft] * 1e12}] \
        vin_on_v [dict get $p vin_on] \
        ref_tau_ns [expr {[dict get $p tau_ref] * 1e9}] \
        divider_tau_ns [expr {[dict get $p tau_div$own] * 1e9}] \
        force_tau_ns [expr {[dict get $p tau_force] * 1e9}] \
        fbs_tau_ns [expr {[dict get $p tau_fbs] * 1e9}] \
        sense_tau_ns [expr {[dict get $p tau_sense] * 1e9}]]
    foreach {name value} $figures {
        puts [format "%s = %.4g" $name $value]
    }
}

# the model's defaults as a SystemVerilog task, from a parameter file
proc params::typical {p} {
    variable tables
    set open "\x7b"
    set close "\x7d"
    set lines [list "  task automatic load_typical();"]
    dict for {name value} $p {
        if {$name ni $tables} {
            lappend lines "    $name = [format %.9g $value];"
        }
    }
    foreach name $tables {
        set id [string toupper $name]
        set table [dict get $p $name]
        set points [dict get $table points]
        set values {}
        for {set k 0} {$k < [dict size $points]} {incr k} {
            lappend values [format %.6g [dict get $points $k]]
        }
        set count [llength $values]
        lappend lines "    begin"
        lappend lines "      real v \[0:[expr {$count - 1}]\] = '$open"
        set current "        "
        foreach value $values {
            if {[string length $current] + [string length $value] > 90} {
                lappend lines [string trimright $current]
                set current "        "
            }
            append current "$value, "
        }
        lappend lines [string trimright $current ", "]
        lappend lines "      $close;"
        lappend lines "      tab_x0\[$id\] = [format %.9g [dict get $table x0]];"
        lappend lines "      tab_dx\[$id\] = [format %.9g [dict get $table dx]];"
        lappend lines "      tab_n\[$id\] = $count;"
        lappend lines "      for (int index = 0; index < $count; index++) tab\[$id\]\[index\] = v\[index\];"
        lappend lines "    end"
    }
    lappend lines "  endtask"
    return [join $lines \n]
}

# replaces the typical block of the model source
proc params::install {p source} {
    set handle [open $source]
    set text [::read $handle]
    close $handle
    set begin "  // TYPICAL BEGIN\n"
    set end "  // TYPICAL END\n"
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "no typical block in $source"
    }
    set text "[string range $text 0 [expr {$first + [string length $begin] - 1}]][params::typical $p]\n[string range $text $last end]"
    set handle [open $source w]
    puts -nonewline $handle $text
    close $handle
}
