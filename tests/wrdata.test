# reader tests

source [file join $root scripts wrdata.tcl]

test wrdata-1 {real and complex columns are grouped by the header} -body {
    set dir [make_run [list a.dat [table "frequency v(b) v(b) r" {{50 0.5 -0.25 3}}]]]
    set data [wrdata::load [file join $dir a.dat]]
    list [wrdata::vector $data frequency] [wrdata::vector $data v(b)] [wrdata::vector $data r]
} -result {50 {{0.5 -0.25}} 3}

test wrdata-2 {a missing file fails} -body {
    wrdata::load [file join [tcltest::temporaryDirectory] absent.dat]
} -returnCodes error -match glob -result {wrdata: cannot read*}

test wrdata-3 {a short row fails} -body {
    set dir [make_run [list a.dat [table "time out" {{0 1} {1}}]]]
    wrdata::load [file join $dir a.dat]
} -returnCodes error -match glob -result {*line 3 has 1 fields, expected 2}

test wrdata-4 {a field that is no number fails} -body {
    set dir [make_run [list a.dat [table "time out" {{0 nan?}}]]]
    wrdata::load [file join $dir a.dat]
} -returnCodes error -match glob -result {*is not a number}

test wrdata-5 {a file without its header fails} -body {
    set dir [make_run [list a.dat [table "0 1" {{1 2}}]]]
    wrdata::load [file join $dir a.dat]
} -returnCodes error -match glob -result {*has no header line}

test wrdata-6 {an absent vector fails} -body {
    set dir [make_run [list a.dat [table "time out" {{0 1}}]]]
    wrdata::vector [wrdata::load [file join $dir a.dat]] idd
} -returnCodes error -match glob -result {wrdata: no vector 'idd'*}

test wrdata-7 {a garbled parameter line fails} -body {
    set dir [make_run [list a.par "low 10e-6\nhigh\n"]]
    wrdata::params [file join $dir a.par]
} -returnCodes error -match glob -result {params: * garbled line 'high'}

test wrdata-8 {the bias guard takes the window from both sides} -body {
    list [wrdata::bias_alive {idd 20e-6 low 10e-6 high 50e-6}] \
        [wrdata::bias_alive {idd 5e-6 low 10e-6 high 50e-6}] \
        [wrdata::bias_alive {idd 60e-6 low 10e-6 high 50e-6}]
} -result {1 0 0}

test wrdata-9 {interpolation and tail mean} -body {
    set time {0 1 2 3 4}
    set value {0 10 20 30 40}
    list [wrdata::at $time $value 2.5] [wrdata::tail_mean $time $value 2.0]
} -result {25.0 30.0}
