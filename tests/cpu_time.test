# Analysis time of a run

proc cpu_run {log} {
    run_script cpu_time.tcl [make_run [list run.log $log]]
}

test cpu_time-1 {the analysis time is printed in seconds} -body {
    cpu_run "Circuit: * run at tt\nNo. of Data Rows : 6012\nTotal analysis time (seconds) = 97.25\ngain = 99.9\n"
} -result {0 {cpu_s = 97.25}}

test cpu_time-2 {the last of two lines counts, because ngspice adds up} -body {
    cpu_run "Total analysis time (seconds) = 3.5\nTotal analysis time (seconds) = 120\n"
} -result {0 {cpu_s = 120}}

test cpu_time-3 {a log without the line fails} -body {
    lindex [cpu_run "No. of Data Rows : 6012\n"] 0
} -result 1

test cpu_time-4 {a garbled time fails} -body {
    set result [cpu_run "Total analysis time (seconds) = 9.7.2\n"]
    list [lindex $result 0] [string match "*garbled*" [lindex $result 1]]
} -result {1 1}

test cpu_time-5 {a missing log fails} -body {
    set result [run_script cpu_time.tcl [tcltest::makeDirectory cpu_empty]]
    list [lindex $result 0] [string match "*cannot read*" [lindex $result 1]]
} -result {1 1}
