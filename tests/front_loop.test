# input stage phase-margin tests

source [file join $root scripts front_loop.tcl]
source [file join $cases loops.tcl]

# Run folder with both loops at every point; each point may take its own
# common-mode loop, and its bias and output errors
proc front_run {cm dm args} {
    set options [dict merge {idd 12e-6 error 0.001 points {} missing {}} $args]
    set par ""
    set files {}
    foreach point $front_loop::points {
        set idd [dict get $options idd]
        set error [dict get $options error]
        set loop_cm $cm
        if {[dict exists [dict get $options points] $point]} {
            set loop_cm [dict get [dict get $options points] $point]
        }
        append par "idd_$point $idd\nerror_a_$point $error\nerror_b_$point [expr {-$error}]\n"
        foreach {loop parameters} [list cm $loop_cm dm $dm] {
            set name loop_${point}_$loop.dat
            if {$name ni [dict get $options missing]} {
                lappend files $name [loop_file $loop {*}$parameters]
            }
        }
    }
    make_run [list front_loop.par $par {*}$files]
}

proc front_figure {result} {
    if {![regexp -line {^pm_front = (\S+)$} [lindex $result 1] -> value]} {
        return ""
    }
    return $value
}

test front-1 {the lower of the two loops is the figure, common mode lower} -body {
    set result [run_script front_loop.tcl [front_run {1e4 100 4e5} {300 100 1e6}]]
    expr {abs([front_figure $result] - [two_pole_margin 1e4 100 4e5]) < 0.2}
} -result 1

test front-2 {the lower of the two loops is the figure, differential lower} -body {
    set result [run_script front_loop.tcl [front_run {300 100 1e6} {1e4 100 4e5}]]
    expr {abs([front_figure $result] - [two_pole_margin 1e4 100 4e5]) < 0.2}
} -result 1

test front-3 {one weak point sets the figure, first or last} -body {
    set weak [two_pole_margin 1e4 100 2e5]
    set first [front_figure [run_script front_loop.tcl [front_run {300 100 1e6} {300 100 1e6} \
        points [dict create rest {1e4 100 2e5}]]]]
    set last [front_figure [run_script front_loop.tcl [front_run {300 100 1e6} {300 100 1e6} \
        points [dict create high_down {1e4 100 2e5}]]]]
    list [expr {abs($first - $weak) < 0.2}] [expr {abs($last - $weak) < 0.2}]
} -result {1 1}

test front-4 {a dead reference prints no figure} -body {
    set result [run_script front_loop.tcl [front_run {300 100 1e6} {300 100 1e6} idd 1e-9]]
    list [lindex $result 0] [front_figure $result] [string match "*outside 5 to 40 uA*" [lindex $result 1]]
} -result {0 {} 1}

test front-5 {an amplifier far from its target output prints no figure} -body {
    set result [run_script front_loop.tcl [front_run {300 100 1e6} {300 100 1e6} error 0.2]]
    list [lindex $result 0] [front_figure $result] [string match "*amplifier A output*" [lindex $result 1]]
} -result {0 {} 1}

test front-6 {a missing loop file fails} -body {
    set result [run_script front_loop.tcl [front_run {300 100 1e6} {300 100 1e6} missing loop_low_up_dm.dat]]
    list [lindex $result 0] [front_figure $result]
} -result {1 {}}

test front-7 {a garbled parameter file fails} -body {
    set dir [front_run {300 100 1e6} {300 100 1e6}]
    set channel [open [file join $dir front_loop.par] a]
    puts $channel "idd_rest twelve"
    close $channel
    lindex [run_script front_loop.tcl $dir] 0
} -result 1

test front-8 {a loop that never crosses 0 dB prints no figure} -body {
    set result [run_script front_loop.tcl [front_run {0.5 100 1e6} {300 100 1e6}]]
    list [lindex $result 0] [front_figure $result] [string match "*never crosses*" [lindex $result 1]]
} -result {0 {} 1}
