# transient figure tests

source [file join $root scripts transient.tcl]

test transient-1 {function gain from two samples} -body {
    set time {0 1 2 3}
    set vdiff {0.01 0.01 -0.01 -0.01}
    set out {2.5 2.5 0.5 0.5}
    format %.6g [transient::function_gain $time $out $vdiff 1.0 3.0]
} -result 100

test transient-2 {function gain keeps its sign} -body {
    set time {0 1 2 3}
    set vdiff {-0.01 -0.01 0.01 0.01}
    set out {2.5 2.5 0.5 0.5}
    format %.6g [transient::function_gain $time $out $vdiff 1.0 3.0]
} -result -100

test transient-3 {samples without a differential step fail} -body {
    transient::function_gain {0 1 2} {0.01 0.01 0.01} {1.5 1.5 1.5} 0.0 2.0
} -returnCodes error -match glob -result {function: differential input moves*}

proc transient_run {bench header rows params} {
    make_run [list $bench.dat [table $header $rows] $bench.par $params]
}

test transient-4 {offset refers the output to the input} -body {
    set dir [transient_run offset "time idd out ref" {{0 0 0 0} {1e-4 25e-6 1.6 1.5} {2e-4 25e-6 1.6 1.5}} \
        "settled 1e-4\ngain 100\n"]
    lindex [run_script transient.tcl offset $dir] 1
} -result "idd_ua = 25\nvos_mv = 1"

test transient-5 {power is the mean over the settled tail} -body {
    set dir [transient_run power "time idd power" {{0 0 0} {1e-4 25e-6 60e-6} {2e-4 25e-6 80e-6}} \
        "settled 1e-4\n"]
    lindex [run_script transient.tcl power $dir] 1
} -result "idd_ua = 25\npower_uw = 70"

test transient-6 {a dead bias prints no power figure} -body {
    set dir [transient_run power "time idd power" {{0 0 0} {1e-4 1e-9 3e-9} {2e-4 1e-9 3e-9}} \
        "settled 1e-4\n"]
    lindex [run_script transient.tcl power $dir] 1
} -match glob -result "idd_ua = 0.001\npower: supply current outside*"

test transient-7 {a missing parameter file fails} -body {
    set dir [make_run [list power.dat [table "time idd power" {{0 0 0} {1 1 1}}]]]
    lindex [run_script transient.tcl power $dir] 0
} -result 1
