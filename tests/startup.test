# start-up measure tests

source [file join $root scripts startup.tcl]

# Record with the current entering its window at t_idd and out settling at t_out
proc startup_record {t_idd t_out {final_idd 25e-6}} {
    set time {}
    set idd {}
    set out {}
    for {set index 0} {$index <= 300} {incr index} {
        set t [expr {$index * 1e-6}]
        lappend time $t
        lappend idd [expr {$t < $t_idd ? 1e-9 : $final_idd}]
        lappend out [expr {$t < $t_out ? 0.2 : 1.5}]
    }
    list $time $idd $out
}

test startup-1 {the later of current and output sets the time, output last} -body {
    lassign [startup_record 30.5e-6 45.5e-6] time idd out
    format %.3g [expr {1e6 * [startup::settle_time $time $idd $out 0.0 10e-6 50e-6 0.02 30e-6]}]
} -result 46

test startup-2 {the later of current and output sets the time, current last} -body {
    lassign [startup_record 45.5e-6 30.5e-6] time idd out
    format %.3g [expr {1e6 * [startup::settle_time $time $idd $out 0.0 10e-6 50e-6 0.02 30e-6]}]
} -result 46

test startup-3 {time counts from the edge} -body {
    lassign [startup_record 130.5e-6 130.5e-6] time idd out
    format %.3g [expr {1e6 * [startup::settle_time $time $idd $out 100e-6 10e-6 50e-6 0.02 30e-6]}]
} -result 31

test startup-4 {a bias that never starts gives no figure} -body {
    lassign [startup_record 0.0 0.0 1e-9] time idd out
    startup::settle_time $time $idd $out 0.0 10e-6 50e-6 0.02 30e-6
} -returnCodes error -match glob -result {supply current*outside its window*}

test startup-5 {a current above the window gives no figure} -body {
    lassign [startup_record 0.0 0.0 80e-6] time idd out
    startup::settle_time $time $idd $out 0.0 10e-6 50e-6 0.02 30e-6
} -returnCodes error -match glob -result {supply current*outside its window*}

test startup-6 {an output still moving at the end gives no figure} -body {
    lassign [startup_record 30e-6 285e-6] time idd out
    startup::settle_time $time $idd $out 0.0 10e-6 50e-6 0.02 30e-6
} -returnCodes error -match glob -result {*still moves*}

proc startup_files {ramp enable} {
    set params "tolerance 0.02\ntail 30e-6\nedge_ramp 0\nedge_enable 100e-6\n"
    set files [list startup.par $params]
    foreach case {ramp enable} times [list $ramp $enable] {
        lassign [startup_record {*}$times] time idd out
        set rows {}
        foreach t $time i $idd v $out {
            lappend rows [list $t $i $v]
        }
        lappend files startup_$case.dat [table "time idd out" $rows]
    }
    make_run $files
}

test startup-7 {both cases print under one name} -body {
    set output [lindex [run_script startup.tcl [startup_files {20.5e-6 20.5e-6} {140.5e-6 150.5e-6}]] 1]
    regexp -all -inline {t_start_us = [0-9.]+} $output
} -result {{t_start_us = 21} {t_start_us = 51}}

test startup-8 {one dead case removes the figure of both} -body {
    set output [lindex [run_script startup.tcl [startup_files {20e-6 20e-6 1e-9} {140e-6 150e-6}]] 1]
    list [regexp {t_start_us =} $output] [regexp {ramp case did not start} $output]
} -result {0 1}

test startup-9 {a missing record fails} -body {
    set dir [startup_files {20e-6 20e-6} {140e-6 150e-6}]
    file delete [file join $dir startup_enable.dat]
    lindex [run_script startup.tcl $dir] 0
} -result 1
