# Wire loads of the top level

# write the case extractions
set wire_cases [tcltest::makeDirectory wire_cases]
exec tclsh [file join $cases wire_loads.tcl] $wire_cases

# Copy the four case extractions into a run folder, each changed by a
# string map, leaving out the files named in drop
proc wire_run_dir {{changes {}} {drop {}}} {
    set files {}
    foreach cell {pace_bridge bias_ref front_end diff_stage} {
        if {$cell in $drop} {
            continue
        }
        set channel [open [file join $::wire_cases ${cell}_flat.ext] r]
        set text [read $channel]
        close $channel
        if {[dict exists $changes $cell]} {
            set text [string map [dict get $changes $cell] $text]
        }
        lappend files ${cell}_flat.ext $text
    }
    make_run $files
}

proc wire_run {{changes {}} {drop {}}} {
    run_script wire_loads.tcl [wire_run_dir $changes $drop]
}

proc wire_figures {result} {
    regexp -all -inline -line {^\S+_fF = \S+$} [lindex $result 1]
}

test wire_loads-1 {the added load of every net, coupling inside a joined net left out} -body {
    set result [run_script wire_loads.tcl $wire_cases]
    list [lindex $result 0] [wire_figures $result]
} -result {0 {{ib_a_fF = 10.50} {ib_b_fF = 3.50} {ib_d_fF = 2.60} {outp_fF = 20.00} {outn_fF = 19.50} {out_fF = 4.00}}}

test wire_loads-2 {a doubled capacitance scale doubles every load} -body {
    set scale {"scale 1000 1 0.5" "scale 1000 2 0.5"}
    set result [wire_run [dict create pace_bridge $scale bias_ref $scale front_end $scale diff_stage $scale]]
    wire_figures $result
} -result {{ib_a_fF = 21.00} {ib_b_fF = 7.00} {ib_d_fF = 5.20} {outp_fF = 40.00} {outn_fF = 39.00} {out_fF = 8.00}}

test wire_loads-3 {a coupling record named by an alias counts, in either order} -body {
    set result [wire_run [dict create pace_bridge {{cap "Xdiff.inp" "vss" 500} {cap "vss" "Xfront.senp" 1500}}]]
    lsearch -inline [wire_figures $result] outp_*
} -result {outp_fF = 21.00}

test wire_loads-4 {a missing leaf extraction fails} -body {
    set result [wire_run {} front_end]
    list [lindex $result 0] [string match "*cannot read*front_end_flat.ext*" [lindex $result 1]]
} -result {1 1}

test wire_loads-5 {a garbled capacitance fails} -body {
    set result [wire_run [dict create diff_stage {{cap "ib" "vss" 400} {cap "ib" "vss" 4e0f}}]]
    list [lindex $result 0] [string match "*not a number*" [lindex $result 1]]
} -result {1 1}

test wire_loads-6 {a net missing from a leaf fails} -body {
    set result [wire_run [dict create bias_ref {{node "ib_d"} {node "ib_x"}}]]
    list [lindex $result 0] [string match "*no net ib_d*" [lindex $result 1]]
} -result {1 1}

test wire_loads-7 {a whole that reads less than its leaves fails} -body {
    set result [wire_run [dict create pace_bridge {{node "out" 0 9000} {node "out" 0 1000}}]]
    list [lindex $result 0] [string match "*out reads 2.00 fF in the whole*" [lindex $result 1]]
} -result {1 1}

test wire_loads-8 {a hierarchical extraction fails} -body {
    set result [wire_run [dict create pace_bridge {{equiv "ib_d" "Xdiff.ib"} {merge "ib_d" "Xdiff.ib" -100}}]]
    list [lindex $result 0] [string match "*not flat*" [lindex $result 1]]
} -result {1 1}

test wire_loads-9 {a file without its scale record fails} -body {
    set result [wire_run [dict create front_end {{scale 1000 1 0.5} {}}]]
    list [lindex $result 0] [string match "*before the scale record*" [lindex $result 1]]
} -result {1 1}

test wire_loads-10 {an empty extraction fails} -body {
    set result [wire_run [dict create diff_stage {node nodes cap caps}]]
    list [lindex $result 0] [string match "*no node record*" [lindex $result 1]]
} -result {1 1}

test wire_loads-10 {the include holds one capacitor a net with its load} -body {
    set include [file join [tcltest::makeDirectory wire_include] loads.spice]
    set result [run_script wire_loads.tcl $wire_cases $include]
    set channel [open $include r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [lindex $result 0] [lrange $lines 1 end]
} -result {0 {{XCW_ib_a ib_a 0 cparasitic c=10.50f} {XCW_ib_b ib_b 0 cparasitic c=3.50f} {XCW_ib_d ib_d 0 cparasitic c=2.60f} {XCW_outp outp 0 cparasitic c=20.00f} {XCW_outn outn 0 cparasitic c=19.50f} {XCW_out out 0 cparasitic c=4.00f}}}

test wire_loads-11 {a failed measurement writes no include} -body {
    set include [file join [tcltest::makeDirectory wire_include_failed] loads.spice]
    set changes [dict create pace_bridge {{node "out" 0 9000} {node "out" 0 1000}}]
    set dir [wire_run_dir $changes]
    set result [run_script wire_loads.tcl $dir $include]
    list [lindex $result 0] [file exists $include]
} -result {1 0}
