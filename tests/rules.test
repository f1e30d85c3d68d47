# LU.b and wide-line spacing tests

source [file join $root scripts gds.tcl]

# write the test layouts
set rules_dir [tcltest::makeDirectory rule_layouts]
exec tclsh [file join $cases rule_layouts.tcl] $rules_dir

proc rules_run {name args} {
    run_script rules.tcl [file join $::rules_dir $name.gds] {*}$args
}

# Read one figure from a run, failing when it is missing
proc rules_figure {result name} {
    if {![regexp -line "^$name = (\\S+)\$" [lindex $result 1] -> value]} {
        error "no $name in: [lindex $result 1]"
    }
    return $value
}

# Report ok within the tolerance, else the value itself
proc rules_near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return $value
}

proc rules_count {name {figure spacing_violations}} {
    rules_figure [rules_run $name] $figure
}

# Lines of a run that read as figures
proc rules_figures {result} {
    regexp -all -inline -line {^\S+ = .*$} [lindex $result 1]
}

test rules-1 {an N+ corner 30 um from the tie reads 30} -body {
    rules_near [rules_figure [rules_run lub_break] lu_b_max_um] 30 0.3
} -result ok

test rules-2 {an N+ area within 10 um of the tie reads 10} -body {
    rules_near [rules_figure [rules_run lub_hold] lu_b_max_um] 10 0.3
} -result ok

test rules-3 {the distance is euclidean (6 and 8 um give 10)} -body {
    rules_near [rules_figure [rules_run lub_diag] lu_b_max_um] 10 0.05
} -result ok

test rules-4 {a tie half under NWell ties only outside it} -body {
    rules_near [rules_figure [rules_run lub_tie_in_nwell] lu_b_max_um] 22 0.05
} -result ok

test rules-5 {the farther of two N+ areas counts in both orders} -body {
    list [rules_near [rules_figure [rules_run lub_order_a] lu_b_max_um] 25 0.05] \
        [rules_near [rules_figure [rules_run lub_order_b] lu_b_max_um] 25 0.05]
} -result {ok ok}

test rules-6 {N+ inside NWell only reads 0 and says so} -body {
    set result [rules_run lub_nwell_only]
    list [lindex $result 0] [rules_figure $result lu_b_max_um] \
        [string match "*no N+ active outside a well*" [lindex $result 1]]
} -result {0 0 1}

test rules-7 {N+ without any tie fails a 20 um limit} -body {
    expr {[rules_figure [rules_run lub_notie] lu_b_max_um] > 1000}
} -result 1

test rules-8 {Metal1 space below 0.22 um beside a wide line breaks, 0.22 holds} -body {
    list [rules_count m1_break] [rules_count m1_hold]
} -result {1 0}

test rules-9 {narrow Metal1 lines at 0.2 um do not count, 0.31 um is wide} -body {
    list [rules_count m1_narrow] [rules_count m1_width_above]
} -result {0 1}

test rules-10 {a run of exactly 1 um holds, 1.01 um breaks} -body {
    list [rules_count m1_run_at] [rules_count m1_run_above]
} -result {0 1}

test rules-11 {pieces of one wire merge, for spaces and for width} -body {
    list [rules_count m1_abut] [rules_count m1_merged_width] [rules_count m1_merged_width_x]
} -result {0 1 1}

test rules-12 {Metal1 lines wider than 10 um need 0.6 um over a run above 10 um} -body {
    list [rules_count m1_wide_break] [rules_count m1_wide_hold] \
        [rules_count m1_wide_width_at] [rules_count m1_wide_run_at] \
        [rules_count m1_wide_run_above]
} -result {1 0 0 0 1}

test rules-13 {a line in the gap shields the two wide lines beside it} -body {
    rules_count m1_shielded
} -result 4

test rules-14 {vertical lines are checked too} -body {
    rules_count m1_vertical
} -result 1

test rules-15 {Metal3 breaks at 0.23 um beside a line wider than 0.39 um} -body {
    list [rules_count m3_break] [rules_count m3_hold] [rules_count m3_width_at] \
        [rules_count m3_narrow] [rules_count m3_wide_break spacing_violations_metal3]
} -result {1 0 0 0 1}

test rules-16 {0.23 um holds on Metal1 and breaks on Metal3} -body {
    set result [rules_run m1_m3_space]
    list [rules_figure $result spacing_violations_metal1] [rules_figure $result spacing_violations_metal3]
} -result {0 1}

test rules-17 {each of Metal2, Metal4 and Metal5 is read on its own layer} -body {
    set result [rules_run mn_layers]
    lmap name {metal2 metal3 metal4 metal5 topmetal2} {
        rules_figure $result spacing_violations_$name
    }
} -result {1 0 1 1 0}

test rules-18 {TopMetal2 needs 5 um beside a line wider than 5 um over 50 um} -body {
    list [rules_count tm2_break] [rules_count tm2_hold] [rules_count tm2_width_at] \
        [rules_count tm2_run_at] [rules_count tm2_run_above] [rules_count tm2_ind] \
        [rules_count tm2_break spacing_violations_topmetal2]
} -result {1 0 0 0 1 0 1}

test rules-19 {a turned, reflected and arrayed hierarchy is flattened} -body {
    set result [rules_run hier]
    list [rules_near [rules_figure $result lu_b_max_um] 30 0.05] \
        [rules_figure $result spacing_violations_metal1]
} -result {ok 7}

test rules-20 {a reference turned by 90 degrees and reflected lands exactly} -body {
    set layout [gds::layout [file join $rules_dir hier.gds]]
    list [dict get $layout top] [dict get $layout dbu_um] [lsort -real -index 0 [dict get $layout um 1/0]]
} -result {hier 0.001 {{100.0 110.0 102.0 112.0} {130.0 110.0 132.0 112.0}}}

test rules-21 {an array turned by 180 degrees puts every instance on its pitch} -body {
    set layout [gds::layout [file join $rules_dir hier.gds]]
    set wide {}
    foreach rect [dict get $layout um 8/0] {
        lassign $rect x1 y1 x2 y2
        if {$y1 > 150 && abs($y2 - $y1 - 0.5) < 1e-9} {
            lappend wide [format "%.3f %.3f %.3f %.3f" {*}$rect]
        }
    }
    lsort $wide
} -result {{-10.000 199.500 0.000 200.000} {-10.000 204.500 0.000 205.000} {10.000 199.500 20.000 200.000} {10.000 204.500 20.000 205.000} {30.000 199.500 40.000 200.000} {30.000 204.500 40.000 205.000}}

test rules-22 {a Manhattan path becomes one rectangle per leg with a filled joint} -body {
    set layout [gds::layout [file join $rules_dir path_m1.gds]]
    list [lsort -real -index 1 [lrange [dict get $layout um 8/0] 0 1]] [rules_count path_m1]
} -result {{{0.0 0.0 10.25 0.5} {9.75 0.0 10.25 10.0}} 1}

test rules-23 {a slanted shape on a measured layer fails} -body {
    set result [rules_run diagonal]
    list [lindex $result 0] [rules_figures $result] \
        [string match "*non-Manhattan*" [lindex $result 1]]
} -result {1 {} 1}

test rules-24 {a slanted shape on another layer is not read} -body {
    rules_count diagonal_other
} -result 1

test rules-25 {a round-ended path fails} -body {
    set result [rules_run round_path]
    list [lindex $result 0] [rules_figures $result]
} -result {1 {}}

test rules-26 {a missing file fails} -body {
    set result [run_script rules.tcl [file join $rules_dir absent.gds]]
    list [lindex $result 0] [rules_figures $result] [string match "*cannot read*" [lindex $result 1]]
} -result {1 {} 1}

test rules-27 {an empty file fails} -body {
    set dir [make_run [list empty.gds ""]]
    set result [run_script rules.tcl [file join $dir empty.gds]]
    list [lindex $result 0] [rules_figures $result] [string match "*is empty*" [lindex $result 1]]
} -result {1 {} 1}

test rules-28 {a file that is no GDS fails} -body {
    set dir [make_run [list text.gds "lu_b_max_um = 0\nspacing_violations = 0\n"]]
    set result [run_script rules.tcl [file join $dir text.gds]]
    list [lindex $result 0] [string match "*not a GDSII stream*" [lindex $result 1]]
} -result {1 1}

test rules-29 {a file cut inside a record or before its end fails} -body {
    set channel [open [file join $rules_dir m1_break.gds] rb]
    set bytes [read $channel]
    close $channel
    set outcomes {}
    foreach {name cut} [list half.gds [expr {[string length $bytes] / 2 + 1}] \
            tail.gds [expr {[string length $bytes] - 4}]] {
        set channel [open [file join $rules_dir $name] wb]
        puts -nonewline $channel [string range $bytes 0 [expr {$cut - 1}]]
        close $channel
        set result [run_script rules.tcl [file join $rules_dir $name]]
        lappend outcomes [lindex $result 0] [rules_figures $result] \
            [string match "*truncated*" [lindex $result 1]]
    }
    set outcomes
} -result {1 {} 1 1 {} 1}

test rules-30 {a file with two top cells needs the cell named} -body {
    set result [rules_run two_tops]
    list [lindex $result 0] [rules_figures $result] \
        [rules_figure [rules_run two_tops first] spacing_violations]
} -result {1 {} 1}

test rules-30b {a named cell's figures are printed under its name too} -body {
    set result [rules_run two_tops first]
    list [rules_figure $result spacing_violations] [rules_figure $result first_spacing_violations] \
        [rules_figure $result first_lu_b_max_um]
} -result {1 1 0}

test rules-31 {an absent cell fails} -body {
    set result [rules_run m1_break absent_cell]
    list [lindex $result 0] [rules_figures $result] [string match "*no cell absent_cell*" [lindex $result 1]]
} -result {1 {} 1}

test rules-32 {every line is a figure or a progress line} -body {
    set result [rules_run hier]
    set odd {}
    foreach line [split [lindex $result 1] \n] {
        if {![string match "rules: *" $line] && ![regexp {^[a-z0-9_]+ = [-0-9.e+]+$} $line]} {
            lappend odd $line
        }
        if {[string match "rules: *" $line] && [string first " = " $line] >= 0} {
            lappend odd $line
        }
    }
    list [lindex $result 0] $odd [lmap line [rules_figures $result] {lindex $line 0}]
} -result {0 {} {lu_b_max_um spacing_violations_metal1 spacing_violations_metal2 spacing_violations_metal3 spacing_violations_metal4 spacing_violations_metal5 spacing_violations_topmetal2 spacing_violations}}
