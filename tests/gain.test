# gain and bandwidth tests

source [file join $root scripts gain.tcl]

test gain-1 {slope of the sweep} -body {
    format %.6g [gain::slope {-0.01 0 0.01} {0.5 1.5 2.5}]
} -result 100

test gain-2 {slope keeps its sign} -body {
    format %.6g [gain::slope {-0.01 0 0.01} {2.5 1.5 0.5}]
} -result -100

# Single pole at f3 sampled at 20 points a decade
proc single_pole {f3} {
    set frequency {}
    set response {}
    for {set index 0} {$index <= 120} {incr index} {
        set f [expr {10.0 * 10.0 ** ($index / 20.0)}]
        lappend frequency $f
        lappend response [cx::div {100.0 0.0} [list 1.0 [expr {$f / $f3}]]]
    }
    list $frequency $response
}

test gain-3 {bandwidth of a single pole} -body {
    lassign [single_pole 35e3] frequency response
    expr {abs([gain::bandwidth $frequency $response] / 35e3 - 1.0) < 0.01}
} -result 1

test gain-4 {bandwidth of a slower pole} -body {
    lassign [single_pole 12e3] frequency response
    expr {abs([gain::bandwidth $frequency $response] / 12e3 - 1.0) < 0.01}
} -result 1

test gain-5 {a flat response gives no bandwidth} -body {
    gain::bandwidth {10 100 1000} {{100 0} {100 0} {99 0}}
} -returnCodes error -match glob -result {*never falls by 3 dB*}

test gain-6 {the whole script prints gain and bandwidth} -body {
    lassign [single_pole 20e3] frequency response
    set rows {}
    foreach f $frequency value $response {
        lappend rows [list $f {*}$value]
    }
    set dir [make_run [list gain.par "idd 25e-6\n" \
        gain_dc.dat [table "v-sweep vdiff out" {{-0.005 -0.01 0.5} {0.005 0.01 2.5}}] \
        gain_ac.dat [table "frequency adm adm" $rows]]]
    set output [lindex [run_script gain.tcl $dir] 1]
    regexp {bw_khz = ([0-9.]+)} $output -> bandwidth
    list [regexp {gain = 100\n} $output] [expr {abs($bandwidth - 20.0) < 0.2}]
} -result {1 1}
