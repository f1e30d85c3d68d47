# tail comparison tests

source [file join $root scripts tail.tcl]

# Write a signoff-like run folder: point -> list of {regulated plain} errors.
# With sampled set, each pair becomes one mismatch sample of the point.
proc tail_run {points sampled} {
    set dir [tcltest::makeDirectory tail[incr ::tail_count]]
    dict for {point pairs} $points {
        set index 0
        foreach pair $pairs {
            set name $point
            if {$sampled} {
                append name _sample_[incr index]
            }
            set folder [file join $dir spec opamp_in_tail $name]
            file mkdir $folder
            if {$pair eq "none"} continue
            lassign $pair boost plain
            set channel [open [file join $folder post.log] w]
            foreach {tail error x rtail} [list boost $boost 2 12000 plain $plain 700 38] {
                puts $channel "${tail}_idd_ua = 5.36\n${tail}_vsd = 0.279\n${tail}_cm_uvv = $error"
                puts $channel "${tail}_x_uvv = $x\n${tail}_rtail_gohm = $rtail"
            }
            puts $channel "delta_cm_uvv = [expr {$plain - $boost}]"
            close $channel
        }
    }
    return $dir
}
set tail_count 0

proc tail_record {files} {
    set header "frequency drive drive error_boost error_boost x_boost x_boost cs_boost cs_boost"
    append header " error_plain error_plain x_plain x_plain cs_plain cs_plain"
    set row {50 0.5 0 -6e-5 0 1e-6 0 0.5 0 -6.25e-5 0 0 4e-4 0.5 0}
    set params "idd_boost 5e-6\nvsd_boost 0.28\ngds_boost 4e-8\ngate 2.2\nidd_plain 5e-6\nvsd_plain 0.28\ngds_plain 4e-8\n"
    make_run [dict merge [list tail.par $params tail.dat [table $header [list $row]]] $files]
}

test tail-1 {an in-phase error is positive} -body {
    format %.6g [tail::signed_uvv {1e-4 0.0} {1.0 0.0}]
} -result 100

test tail-2 {an opposite error is negative and scales} -body {
    format %.6g [tail::signed_uvv {-2e-4 0.0} {1.0 0.0}]
} -result -200

test tail-3 {the sign follows the real part, the size takes the quadrature part too} -body {
    format %.6g [tail::signed_uvv {-3e-5 4e-5} {1.0 0.0}]
} -result -50

test tail-4 {the error is divided by the drive} -body {
    format %.6g [tail::signed_uvv {1e-4 0.0} {0.0 2.0}]
} -result 50

test tail-5 {a zero drive fails} -body {
    tail::signed_uvv {1e-4 0.0} {0.0 0.0}
} -returnCodes error -result {tail: the common-mode drive is zero}

test tail-6 {tail resistance from the cascode gain} -body {
    format %.6g [tail::rtail_gohm {1.0 0.0} {0.0 1e-3} 1e-8]
} -result 100

test tail-7 {the post script prints both tails and their difference} -body {
    run_script tail.tcl [tail_record {}]
} -result [list 0 "boost_idd_ua = 5
boost_vsd = 0.28
boost_cm_uvv = -120
boost_x_uvv = 2
boost_rtail_gohm = 12500
plain_idd_ua = 5
plain_vsd = 0.28
plain_cm_uvv = -125
plain_x_uvv = 800
plain_rtail_gohm = 31.25
plain_gate_v = 2.2
delta_cm_uvv = -5"]

test tail-8 {a dead bias fails} -body {
    run_script tail.tcl [tail_record [list tail.par "idd_boost 1e-9\nvsd_boost 3.3\ngds_boost 0\n"]]
} -match glob -result {1 {tail: the amplifier draws 1e-09 A with the boost tail, so its bias is dead*}}

test tail-9 {a missing record fails} -body {
    set dir [tail_record {}]
    file delete [file join $dir tail.dat]
    run_script tail.tcl $dir
} -match glob -result {1 {wrdata: cannot read*tail.dat*}}

test tail-10 {a garbled parameter line fails} -body {
    run_script tail.tcl [tail_record [list tail.par "idd_boost five\n"]]
} -match glob -result {1 *garbled line 'idd_boost five'*}

test tail-11 {a parameter file without the plain tail fails} -body {
    run_script tail.tcl [tail_record [list tail.par "idd_boost 5e-6\nvsd_boost 0.28\ngds_boost 4e-8\n"]]
} -match glob -result {1 {tail: no idd_plain in the parameter file*}}

test tail-12 {a record with two points fails} -body {
    set header "frequency drive drive error_boost error_boost"
    run_script tail.tcl [tail_record [list tail.dat [table $header {{50 1 0 1e-4 0} {60 1 0 1e-4 0}}]]]
} -match glob -result {1 {tail: expected one complex point of drive at 50 Hz*}}

test tail-13 {locked corners come first, in either order} -body {
    list [tail::compare tt_vcm_0.7 ff_hot_vcm_0.7] [tail::compare ff_hot_vcm_0.7 tt_vcm_0.7] \
        [tail::compare ss_cold_vcm_1.3 ss_cold_vcm_0.7] [tail::compare ff_hot_low_vcm_0.7 ff_hot_vcm_1.3]
} -result {-1 1 1 1}

test tail-14 {report of typical values and mean +- 3 sigma} -body {
    set typical [tail_run {ff_hot_vcm_0.7 {{-3 -3.5}} tt_vcm_0.7 {{-1 -1.5}}} 0]
    set sampled [tail_run {ff_hot_vcm_0.7 {{-4 -4} {-2 -4} {-3 -4}} tt_vcm_0.7 {{1 2} {2 4} {3 6}}} 1]
    tail::report $typical $sampled 3
} -result [list \
    "| tt | 0.7 | regulated | -1 | 2 | 3 | -1 | 5 |" \
    "| tt | 0.7 | plain | -1.5 | 4 | 6 | -2 | 10 |" \
    "| tt | 0.7 | plain - regulated | -0.5 | 2 | 3 | -1 | 5 |" \
    "| ff_hot | 0.7 | regulated | -3 | -3 | 3 | -6 | 0 |" \
    "| ff_hot | 0.7 | plain | -3.5 | -4 | 0 | -4 | -4 |" \
    "| ff_hot | 0.7 | plain - regulated | -0.5 | -1 | 3 | -4 | 2 |"]

test tail-15 {the report script prints both tables} -body {
    set typical [tail_run {tt_vcm_1.3 {{-1 -1.5}}} 0]
    set sampled [tail_run {tt_vcm_1.3 {{1 2} {2 4}}} 1]
    run_script tail.tcl report $typical $sampled 2
} -match glob -result {0 {*| tt | 1.3 | plain | -1.5 | 3 | 4.243 | -1.243 | 7.243 |*
| tt | 1.3 | 5.36 | 5.36 | 0.279 | 0.279 | 2 | 700 | 12000 | 38 |}}

test tail-16 {a run with fewer samples than asked fails} -body {
    set typical [tail_run {tt_vcm_0.7 {{-1 -1.5}}} 0]
    set sampled [tail_run {tt_vcm_0.7 {{1 2} {2 4}}} 1]
    tail::report $typical $sampled 30
} -returnCodes error -result {tail: tt_vcm_0.7 has 2 samples of boost_cm_uvv, expected 30}

test tail-17 {a sample without post.log fails} -body {
    set typical [tail_run {tt_vcm_0.7 {{-1 -1.5}}} 0]
    set sampled [tail_run {tt_vcm_0.7 {{1 2} none}} 1]
    tail::report $typical $sampled 2
} -returnCodes error -match glob -result {tail: cannot read*tt_vcm_0.7_sample_2*post.log}

test tail-18 {a typical point without samples fails} -body {
    set typical [tail_run {tt_vcm_0.7 {{-1 -1.5}} tt_vcm_1.3 {{-1 -1.5}}} 0]
    set sampled [tail_run {tt_vcm_0.7 {{1 2} {2 4}}} 1]
    tail::report $typical $sampled 2
} -returnCodes error -match glob -result {*has no samples at tt_vcm_1.3}

test tail-19 {the report script fails on a missing run} -body {
    set missing [file join [tcltest::temporaryDirectory] nothing_here]
    run_script tail.tcl report $missing $missing 30
} -match glob -result {1 {tail: no runs in*opamp_in_tail*}}
