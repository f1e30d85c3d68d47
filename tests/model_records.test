# model long-record tests

source [file join $root scripts model_records.tcl]

# Folder of run folders under spec/BENCH, each with an optional command.log
proc record_runs {name bench folders} {
    set dir [makeDirectory $name]
    foreach {folder log} $folders {
        file mkdir [file join $dir spec $bench $folder]
        if {$log ne ""} {
            set channel [open [file join $dir spec $bench $folder command.log] w]
            puts -nonewline $channel $log
            close $channel
        }
    }
    return $dir
}

test long-1 {the best-line error of a bowed line, in uV at the input} -body {
    lassign [long::line_error {-0.01 0.0 0.01} {-0.9999 0.0 1.0001}] slope errors
    list [format %.6g $slope] {*}[lmap e $errors {format %.4g $e}]
} -result {100 0.3333 -0.6667 0.3333}

test long-2 {twice the bow gives twice the error} -body {
    lassign [long::line_error {-0.01 0.0 0.01} {-0.9998 0.0 1.0002}] slope errors
    format %.4g [lindex $errors 1]
} -result -1.333

test long-3 {the gain farthest from 100 V/V is picked in either order} -body {
    list [long::worse_gain {99.9 99.7}] [long::worse_gain {99.7 99.9}] [long::worse_gain {99.9 100.2}]
} -result {99.7 99.7 100.2}

test long-4 {run folders are keyed by corner, common mode and sample} -body {
    set dir [record_runs long4 model {tt_vcm_0.7 "" ss_cold_vcm_1.3_sample_4 "" ff_hot_vcm_0.7_vdd_3.0 ""}]
    lsort [dict keys [long::runs $dir model]]
} -result {{ss_cold 1.3 4} {tt 0.7 0}}

test long-5 {a run folder that names no corner fails} -body {
    long::runs [record_runs long5 model {tt-0.7 ""}] model
} -returnCodes error -match glob -result {*unexpected run folder*}

test long-6 {a missing run fails} -body {
    long::run [long::runs [record_runs long6 model {tt_vcm_0.7 ""}] model] tt 1.3
} -returnCodes error -result {records: no run at tt, vcm 1.3, sample 0}

test long-7 {printed figures are read, other lines are left} -body {
    set dir [record_runs long7 model [list tt_vcm_0.7 "model: block runs\ngain = 99.9\nbw_khz = 28.1\n"]]
    long::printed [file join $dir spec model tt_vcm_0.7]
} -result {gain 99.9 bw_khz 28.1}

test long-8 {a garbled figure fails} -body {
    set dir [record_runs long8 model [list tt_vcm_0.7 "gain = nan\n"]]
    long::printed [file join $dir spec model tt_vcm_0.7]
} -returnCodes error -match glob -result {*printed gain = nan*}

test long-9 {a run without its log fails} -body {
    set dir [record_runs long9 model {tt_vcm_0.7 ""}]
    long::printed [file join $dir spec model tt_vcm_0.7]
} -returnCodes error -match glob -result {*cannot read*command.log*}
