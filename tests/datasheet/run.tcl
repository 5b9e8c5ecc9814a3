#!/usr/bin/env tclsh
# Tests of the datasheet script's readers of run folders, on tests/cases.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root doc datasheet.tcl]
set cases [file join $root tests cases]
set spec [file join $cases datasheet_runs]

set passed 0
set failed 0

proc check {name script expected {tolerance 0}} {
    if {[catch {uplevel 1 $script} got]} {
        set ok 0
        set got "error: $got"
    } elseif {$tolerance > 0} {
        set ok 1
        if {[llength $got] != [llength $expected]} {
            set ok 0
        }
        foreach a $got b $expected {
            if {![string is double -strict $a] || abs($a - $b) > $tolerance} {
                set ok [expr {$ok && $a eq $b}]
            }
        }
    } else {
        set ok [expr {$got eq $expected}]
    }
    if {$ok} {
        puts "ok   $name"
        incr ::passed
    } else {
        puts "FAIL $name: got '$got', expected '$expected'"
        incr ::failed
    }
}

proc refuses {name script} {
    if {[catch {uplevel 1 $script} got]} {
        puts "ok   $name"
        incr ::passed
    } else {
        puts "FAIL $name: accepted, gave '$got'"
        incr ::failed
    }
}

# run folders
check folder_mismatch_run {folder_conditions ss_cold_iload_10m_vdd_3.0_sample_2} \
    {corner ss_cold iload 10m vdd 3.0 sample 2}
check folder_startup_run {folder_conditions tt_rload_1.2k_tramp_1u} {corner tt rload 1.2k tramp 1u}
check folder_plain_corner {folder_conditions ff_cold} {corner ff_cold}
check folder_range_run {folder_conditions tt_iload_1m_vdd_3.0_vsel_1_sample_1} {corner tt iload 1m vdd 3.0 vsel 1 sample 1}
refuses folder_key_without_value {folder_conditions tt_iload}
check folder_edge_run {folder_conditions ss_hot_iload_1m_tedge_100n_vsel_1.0} {corner ss_hot iload 1m tedge 100n vsel 1.0}
check edge_fast {with_edge {ss_hot_iload_1m 1.19 ss_hot_iload_1m_tedge_100n 1.16 tt_iload_10m_tedge_100n 1.17} 100n} {ss_hot_iload_1m_tedge_100n 1.16 tt_iload_10m_tedge_100n 1.17}
check edge_slow {with_edge {ss_hot_iload_1m_tedge_100n 1.16 ss_hot_iload_1m 1.19} 1u} {ss_hot_iload_1m 1.19}
refuses edge_garbled {with_edge {ss_hot_iload_1m_tedge 1.16} 100n}
refuses folder_without_corner {folder_conditions iload_1m}

# figures from logs: the last print counts, a garbled one is refused
check figures_known {dict get [run_figures dc iq_ua] tt_iload_1m_vdd_3.6_sample_1} 290.1 1e-9
check figures_last_print {dict get [run_figures dc vout] ss_hot_iload_10m_vdd_3.0_sample_1} 1.1992 1e-9
check figures_absent {dict exists [run_figures dc iq_ua] ss_hot_iload_1m_vdd_3.0_sample_1} 0
check figures_no_bench {run_figures noise noise_uvrms} {}
refuses figures_garbled {run_figures psrr noise_uvrms}
check figures_meas_line {dict get [run_figures psrr psrr_min_db] tt_iload_10m} 6.548783 1e-9

# ranges: a folder without vsel is the 1.20 V range
check range_high {lsort [dict keys [in_range [run_figures dc iq_ua] 0]]} {tt_iload_10m tt_iload_10m_vdd_3.0_sample_1 tt_iload_1m_vdd_3.0_sample_1 tt_iload_1m_vdd_3.6_sample_1}
check range_low {lsort [dict keys [in_range [run_figures dc iq_ua] 1]]} {tt_iload_10m_vdd_3.0_vsel_1_sample_1 tt_iload_1m_vdd_3.0_vsel_1_sample_1 tt_iload_1m_vdd_3.6_vsel_1_sample_1}
refuses range_garbled {in_range {tt_iload_1m_vsel_x 1.2} 1}

# regulation: tt rises 1000 uV/V with vin, ss_hot falls 2000 uV/V; load 100 and 200 uV/mA;
# the 0.90 V reads of the same runs rise 500 uV/V and fall 22.2 uV/mA at tt
set low [regulation [run_figures dc vout_0v90]]
check line_tt_0v90 {lindex [dict get $low line] 1} 500.0 1e-3
check load_tt_0v90 {lindex [dict get $low load] 1} 22.222 1e-3
set both [regulation [in_range [run_figures dc vout] 0]]
check line_tt {lindex [dict get $both line] [expr {[lsearch [dict get $both line] tt] + 1}]} 1000.0 1e-3
check line_falls {lindex [dict get $both line] [expr {[lsearch [dict get $both line] ss_hot] + 1}]} -2000.0 1e-3
check load_tt {lindex [dict get $both load] [expr {[lsearch [dict get $both load] tt] + 1}]} 100.0 1e-3
check load_ss_hot {lindex [dict get $both load] [expr {[lsearch [dict get $both load] ss_hot] + 1}]} 200.0 1e-3
refuses regulation_no_pair {regulation {tt_iload_1m_vdd_3.0_sample_1 1.2 tt_iload_10m 1.19}}

# spread: worst either way round, typ from tt
check spread_low_first {spread {ss_hot 1 tt 2 ff_hot 3}} {1 2 3}
check spread_low_last {spread {ff_hot 3 tt 2 ss_hot 1}} {1 2 3}
check spread_empty {spread {}} {- - -}

# both ranges: each row beside its _0v90 row, either order in the table
set high {accuracy x 1.18 1.2 1.22 V {1.176 to 1.224} all tt - dc met}
set low {accuracy_0v90 x 0.89 0.9 0.91 V {0.882 to 0.918} all tt - dc met}
set lone {quiescent x 300 310 320 uA {at most 350} tt tt - dc met}
check pairs_known {range_pairs [list $high $lone $low]} {{accuracy {1.18 1.2 1.22} {0.89 0.9 0.91} V {1.176 to 1.224} {0.882 to 0.918}}}
check pairs_reversed {range_pairs [list $low $high]} {{accuracy {1.18 1.2 1.22} {0.89 0.9 0.91} V {1.176 to 1.224} {0.882 to 0.918}}}
refuses pairs_units {range_pairs [list $high [lreplace $low 5 5 mV]]}

# corners of a row
check corners_named {row_corners {name quiescent corners {["tt"]}}} tt
check corners_all {row_corners {name undershoot}} all
check corners_five {row_corners {corners {["tt", "ss_cold", "ff_cold"]}}} {tt, ss_cold, ff_cold}

# area of a schematic's devices
check area_known {device_area [file join $cases datasheet_area.spice]} 179.92 1e-6
refuses area_no_width {device_area [file join $cases datasheet_area_no_width.spice]}
check area_default_parameter {device_area [file join $cases datasheet_area_parameters.spice]} 18.0 1e-6
check area_overridden_parameter {device_area [file join $cases datasheet_area_parameters.spice] {ng 1}} 4.5 1e-6

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
