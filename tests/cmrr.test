# cmrr figure tests

source [file join $root scripts cmrr.tcl]

test cmrr-1 {in-phase common-mode gain is positive} -body {
    format %.6g [cmrr::signed_uvv {100.0 0.0} {0.01 0.0}]
} -result 100

test cmrr-2 {opposite phase gives a negative figure} -body {
    format %.6g [cmrr::signed_uvv {100.0 0.0} {-0.02 0.0}]
} -result -200

test cmrr-3 {the sign follows the ratio, not the common-mode gain} -body {
    format %.6g [cmrr::signed_uvv {-100.0 0.0} {0.01 0.0}]
} -result -100

test cmrr-4 {magnitude includes the quadrature part} -body {
    format %.6g [cmrr::signed_uvv {0.0 100.0} {0.0 0.03}]
} -result 300

test cmrr-5 {the whole script prints cm_uvv} -body {
    set dir [make_run [list cmrr.par "idd 25e-6\n" \
        cmrr.dat [table "frequency adm adm acm acm" {{50 100 0 -0.015 0}}]]]
    run_script cmrr.tcl $dir
} -result [list 0 "idd_ua = 25\nadm_50hz = 100\ncm_uvv = -150"]

test cmrr-6 {a dead bias prints no figure} -body {
    set dir [make_run [list cmrr.par "idd 1e-9\n"]]
    lindex [run_script cmrr.tcl $dir] 1
} -match glob -result {idd_ua = 0.001
cmrr: supply current outside its working window*}

test cmrr-7 {a missing record fails} -body {
    set dir [make_run [list cmrr.par "idd 25e-6\n"]]
    lindex [run_script cmrr.tcl $dir] 0
} -result 1

test cmrr-8 {a parameter file without the supply current fails} -body {
    set dir [make_run [list cmrr.par ""]]
    run_script cmrr.tcl $dir
} -match glob -result {1 *bias guard: no idd*}
