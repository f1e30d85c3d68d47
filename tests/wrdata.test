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

test wrdata-4b {nan and inf, which Tcl takes as numbers, fail} -body {
    set dir [make_run [list a.dat [table "time out" {{0 nan}}] b.par "idd inf\n"]]
    list [catch {wrdata::load [file join $dir a.dat]}] [catch {wrdata::params [file join $dir b.par]}]
} -result {1 1}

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

test wrdata-8 {the bias guard takes the corner's window from both sides} -body {
    list [wrdata::bias_alive {idd 25e-6}] \
        [wrdata::bias_alive {idd 20e-6}] \
        [wrdata::bias_alive {idd 30e-6}]
} -result {1 0 0}

test wrdata-8a {losing one input amplifier at any corner falls outside its window} -body {
    set saved $::env(SIGNOFF_CORNER)
    set result {}
    foreach {corner total amplifier} {tt 24.8e-6 7.3e-6 ss_cold 18.0e-6 5.2e-6 ff_hot 35.4e-6 10.3e-6} {
        set ::env(SIGNOFF_CORNER) $corner
        lappend result [wrdata::bias_alive [list idd $total]] \
            [wrdata::bias_alive [list idd [expr {$total - $amplifier}]]]
    }
    set ::env(SIGNOFF_CORNER) $saved
    set result
} -result {1 0 1 0 1 0}

test wrdata-8b {a corner without a window fails} -body {
    set saved $::env(SIGNOFF_CORNER)
    set ::env(SIGNOFF_CORNER) nocorner
    set status [catch {wrdata::bias_alive {idd 25e-6}} message]
    set ::env(SIGNOFF_CORNER) $saved
    list $status $message
} -result {1 {window: no supply-current window for corner 'nocorner'}}

test wrdata-8c {no corner named fails} -body {
    set saved $::env(SIGNOFF_CORNER)
    unset ::env(SIGNOFF_CORNER)
    set status [catch {wrdata::bias_alive {idd 25e-6}} message]
    set ::env(SIGNOFF_CORNER) $saved
    list $status $message
} -result {1 {window: SIGNOFF_CORNER is not set}}

test wrdata-8d {a corner run at another temperature takes that crossing's window} -setup {
    set saved $::env(SIGNOFF_CORNER)
} -body {
    set result {}
    foreach {corner temperature idd} {tt 125 31.3e-6 tt 27 31.3e-6 ss_cold 125 28.0e-6 ss_cold -40 28.0e-6} {
        set ::env(SIGNOFF_CORNER) $corner
        set ::env(SIGNOFF_TEMP) $temperature
        lappend result [wrdata::bias_alive [list idd $idd]]
    }
    set result
} -cleanup {
    set ::env(SIGNOFF_CORNER) $saved
    unset -nocomplain ::env(SIGNOFF_TEMP)
} -result {1 0 1 0}

test wrdata-8e {a temperature with no window of its own fails} -body {
    list [catch {window::at ff_hot 27} message] $message \
        [catch {window::at tt hot} message] $message
} -result {1 {window: no supply-current window for corner 'ff_hot' at 27 C} 1 {window: temperature 'hot' is not a number}}

test wrdata-8f {without SIGNOFF_TEMP the corner's own temperature holds} -setup {
    set saved $::env(SIGNOFF_CORNER)
} -body {
    set ::env(SIGNOFF_CORNER) ss_cold
    window::current
} -cleanup {
    set ::env(SIGNOFF_CORNER) $saved
} -result {15.3e-6 20.7e-6}

test wrdata-9 {interpolation and tail mean} -body {
    set time {0 1 2 3 4}
    set value {0 10 20 30 40}
    list [wrdata::at $time $value 2.5] [wrdata::tail_mean $time $value 2.0]
} -result {25.0 30.0}
