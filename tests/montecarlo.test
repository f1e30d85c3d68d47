# Monte Carlo statistics tests

source [file join $root scripts montecarlo.tcl]

# Write a signoff-like run folder: bench, then point -> list of post.log texts
proc montecarlo_run {bench points} {
    set dir [tcltest::makeDirectory montecarlo[incr ::montecarlo_count]]
    dict for {point logs} $points {
        set index 0
        foreach log $logs {
            set folder [file join $dir spec $bench ${point}_sample_[incr index]]
            file mkdir $folder
            if {$log ne "none"} {
                set channel [open [file join $folder post.log] w]
                puts -nonewline $channel $log
                close $channel
            }
        }
    }
    return $dir
}
set montecarlo_count 0

proc montecarlo_logs {values} {
    set logs {}
    foreach value $values {
        lappend logs "idd_ua = 21.2\nadm_50hz = 99.93\ncm_uvv = $value\n"
    }
    return $logs
}

test montecarlo-1 {mean and sample sigma of 1 to 5} -body {
    lmap value [montecarlo::stats {1 2 3 4 5}] {format %.5f $value}
} -result {3.00000 1.58114 4.74342}

test montecarlo-2 {sigma of 1 to 10 is sqrt(110/12), not twice or half of it} -body {
    lassign [montecarlo::stats {1 2 3 4 5 6 7 8 9 10}] mean sigma
    list [format %.4f $mean] [format %.5f $sigma] [format %.5f [expr {sqrt(110.0 / 12.0)}]]
} -result {5.5000 3.02765 3.02765}

test montecarlo-3 {negative values keep the sign of the mean} -body {
    lmap value [montecarlo::stats {-5 -4 -3 -2 -1}] {format %.5f $value}
} -result {-3.00000 1.58114 4.74342}

test montecarlo-4 {order does not matter} -body {
    expr {[montecarlo::stats {4 1 5 2 3}] eq [montecarlo::stats {1 2 3 4 5}]}
} -result 1

test montecarlo-5 {one sample has no sigma} -body {
    montecarlo::stats {4.2}
} -returnCodes error -match glob -result {*two samples or more*}

test montecarlo-6 {a garbled value fails} -body {
    montecarlo::stats {1 2 x3}
} -returnCodes error -match glob -result {*'x3' is not a number*}

test montecarlo-7 {summary at both common modes from the samples' post.log} -body {
    set dir [montecarlo_run cmrr [dict create \
        tt_vcm_0.7 [montecarlo_logs {1 2 3 4 5}] \
        tt_vcm_1.3 [montecarlo_logs {-10 -20 -30 -40 -50}]]]
    montecarlo::summary $dir 5
} -result [list \
    "tt vcm=0.7: 5 samples, mean 3.00 uV/V, sigma 1.58 uV/V, 3 sigma 4.74 uV/V" \
    "tt vcm=1.3: 5 samples, mean -30.00 uV/V, sigma 15.81 uV/V, 3 sigma 47.43 uV/V"]

test montecarlo-8 {a sample without post.log fails} -body {
    set dir [montecarlo_run cmrr [dict create tt_vcm_0.7 [concat [montecarlo_logs {1 2}] none]]]
    montecarlo::summary $dir 3
} -returnCodes error -match glob -result {*cannot read*sample_3*post.log}

test montecarlo-9 {a sample whose bias was dead fails} -body {
    set logs [concat [montecarlo_logs {1 2}] [list "idd_ua = 0.001\ncmrr: supply current outside its working window\n"]]
    montecarlo::summary [montecarlo_run cmrr [dict create tt_vcm_0.7 $logs]] 3
} -returnCodes error -match glob -result {*has no cm_uvv}

test montecarlo-10 {a garbled figure fails} -body {
    set dir [montecarlo_run cmrr [dict create tt_vcm_0.7 [montecarlo_logs {1 2 nan}]]]
    montecarlo::summary $dir 3
} -returnCodes error -match glob -result {*gives 'nan' for cm_uvv}

test montecarlo-11 {a run with fewer samples than asked fails} -body {
    set dir [montecarlo_run cmrr [dict create tt_vcm_0.7 [montecarlo_logs {1 2 3}]]]
    montecarlo::summary $dir 200
} -returnCodes error -match glob -result {*has 3 samples, expected 200}

test montecarlo-12 {a missing run folder fails} -body {
    montecarlo::summary [file join [tcltest::temporaryDirectory] nothing_here] 200
} -returnCodes error -match glob -result {*no runs in*}

test montecarlo-13 {the script prints one line for each common mode} -body {
    set dir [montecarlo_run cmrr [dict create \
        tt_vcm_0.7 [montecarlo_logs {2 4 6}] tt_vcm_1.3 [montecarlo_logs {1 1 4}]]]
    run_script montecarlo.tcl $dir 3
} -match glob -result [list 0 "*\ntt vcm=0.7: 3 samples, mean 4.00 uV/V, sigma 2.00 uV/V, 3 sigma 6.00 uV/V\ntt vcm=1.3: 3 samples, mean 2.00 uV/V, sigma 1.73 uV/V, 3 sigma 5.20 uV/V"]

test montecarlo-14 {the script fails on a missing run} -body {
    lindex [run_script montecarlo.tcl [file join [tcltest::temporaryDirectory] nothing_here] 200] 0
} -result 1

test montecarlo-15 {figures in exponent form are read} -body {
    set dir [montecarlo_run cmrr [dict create tt_vcm_0.7 [montecarlo_logs {1e1 -2.5E+1 1.5e-3}]]]
    dict get [montecarlo::figures $dir cmrr cm_uvv] tt_vcm_0.7
} -result {1e1 -2.5E+1 1.5e-3}
