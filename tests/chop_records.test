# Chopped CMRR and drift from function_chop runs

source [file join $root scripts chop_records.tcl]

# A bench folder with one run a parameter value, each {gain out_mean_mv}
proc chop_folder {parameter runs} {
    set folder [tcltest::makeDirectory chop_records[incr ::chop_count]]
    dict for {value figures} $runs {
        lassign $figures gain mean
        set dir [file join $folder tt_${parameter}_$value]
        file mkdir $dir
        set channel [open [file join $dir run.log] w]
        puts $channel "Circuit: * run at tt\nmeas lines\ngain = $gain\nout_mean_mv = $mean\nripple_mv = 1.2"
        close $channel
    }
    return $folder
}
set chop_count 0

test chop_records-1 {a 3 uV shift over 0.6 V is 5 uV/V, 106 dB} -body {
    set folder [chop_folder vcm {0.7 {100.0 1.0} 1.3 {100.0 1.3}}]
    set result [run_script chop_records.tcl cmrr $folder]
    list [lindex $result 0] [regexp -all -inline -line {^cmrr_chop_\S+ = \S+$} [lindex $result 1]]
} -result {0 {{cmrr_chop_uvv = 5} {cmrr_chop_db = 106}}}

test chop_records-2 {the sign follows the higher common mode, in either order of the folders} -body {
    set folder [chop_folder vcm {1.3 {100.0 1.0} 0.7 {100.0 1.3}}]
    lindex [regexp -all -inline -line {^cmrr_chop_uvv = \S+$} [lindex [run_script chop_records.tcl cmrr $folder] 1]] 0
} -result {cmrr_chop_uvv = -5}

test chop_records-3 {the offset is referred to the input by each run's own gain} -body {
    chop_records::offset_uv {gain 50.0 out_mean_mv 1.0}
} -result 20.0

test chop_records-4 {drift is the least-squares slope over the three temperatures} -body {
    set folder [chop_folder temp {-40 {100.0 -0.67} 27 {100.0 0.0} 125 {100.0 0.98}}]
    lindex [regexp -all -inline -line {^drift_chop_uv_c = \S+$} [lindex [run_script chop_records.tcl drift $folder] 1]] 0
} -result {drift_chop_uv_c = 0.1}

test chop_records-5 {a run without its gain fails} -body {
    set folder [chop_folder vcm {0.7 {100.0 1.0} 1.3 {100.0 1.3}}]
    set path [file join $folder tt_vcm_1.3 run.log]
    set channel [open $path w]
    puts $channel "out_mean_mv = 1.3"
    close $channel
    set result [run_script chop_records.tcl cmrr $folder]
    list [lindex $result 0] [string match "*has no gain*" [lindex $result 1]]
} -result {1 1}

test chop_records-6 {a garbled figure fails} -body {
    set folder [chop_folder vcm {0.7 {100.0 1.0} 1.3 {99.x 1.3}}]
    set result [run_script chop_records.tcl cmrr $folder]
    list [lindex $result 0] [string match "*garbled gain*" [lindex $result 1]]
} -result {1 1}

test chop_records-7 {a single run fails} -body {
    set folder [chop_folder temp {27 {100.0 0.0}}]
    set result [run_script chop_records.tcl drift $folder]
    list [lindex $result 0] [string match "*fewer than two runs*" [lindex $result 1]]
} -result {1 1}

test chop_records-8 {a run folder without its log fails} -body {
    set folder [chop_folder vcm {0.7 {100.0 1.0}}]
    file mkdir [file join $folder tt_vcm_1.3]
    set result [run_script chop_records.tcl cmrr $folder]
    list [lindex $result 0] [string match "*cannot read*" [lindex $result 1]]
} -result {1 1}
