# trim DAC step tests

source [file join $root scripts trim_steps.tcl]

# Record text of a sign-and-magnitude DAC: value = offset + step * trim, with
# the values of some codes replaced
proc trim_record {step {offset 0.0} {replace {}}} {
    set text ""
    for {set code 0} {$code < 32} {incr code} {
        set trim [expr {$code < 16 ? $code : 16 - $code}]
        set value [expr {$offset + $step * $trim}]
        if {[dict exists $replace $code]} {
            set value [dict get $replace $code]
        }
        append text "$code $value\n"
    }
    return $text
}

# Record text of a DAC that reads its code as two's complement
proc trim_twos {step} {
    set text ""
    for {set code 0} {$code < 32} {incr code} {
        set trim [expr {$code < 16 ? $code : $code - 32}]
        append text "$code [expr {$step * $trim}]\n"
    }
    return $text
}

proc trim_values {text} {
    set dir [make_run [list trim.dat $text]]
    trim_steps::read [file join $dir trim.dat]
}

proc trim_pair {in out} {
    make_run [list trim_in.dat $in trim_out.dat $out]
}

test trim_steps-1 {sign-and-magnitude codes} -body {
    list [trim_steps::code 0] [trim_steps::code 5] [trim_steps::code 15] \
        [trim_steps::code -1] [trim_steps::code -15]
} -result {0 5 15 17 31}

test trim_steps-2 {known answer: step, worst error and no bad step} -body {
    lassign [trim_steps::measure [trim_values [trim_record 62.0 3.0]]] step worst bad
    list [format %.6g $step] [format %.3g $worst] $bad
} -result {62 0 0}

test trim_steps-3 {a falling DAC has a negative step and no bad step} -body {
    lassign [trim_steps::measure [trim_values [trim_record -134.5]]] step worst bad
    list [format %.6g $step] [format %.3g $worst] $bad
} -result {-134.5 0 0}

test trim_steps-4 {two's complement codes read as sign and magnitude fail} -body {
    lindex [trim_steps::measure [trim_values [trim_twos 62.0]]] 2
} -result 31

test trim_steps-5 {a reversed step is caught, with the steps on either side} -body {
    # codes 5 and 6 exchanged: +4 to +5 is two steps, +5 to +6 is -1, +6 to +7 is two
    set values [trim_values [trim_record 10.0 0.0 {5 60.0 6 50.0}]]
    lassign [trim_steps::measure $values] step worst bad
    list [format %.6g $step] [format %.3g $worst] $bad
} -result {10 2 3}

test trim_steps-6 {the worst error is the larger, in either order} -body {
    set early [trim_steps::measure [trim_values [trim_record 10.0 0.0 {18 -17.0 4 41.0}]]]
    set late [trim_steps::measure [trim_values [trim_record 10.0 0.0 {18 -18.0 4 43.0}]]]
    list [format %.3g [lindex $early 1]] [format %.3g [lindex $late 1]]
} -result {0.3 0.3}

test trim_steps-7 {a step short by more than half is bad, one by less is not} -body {
    set short [trim_steps::measure [trim_values [trim_record 10.0 0.0 {9 84.0}]]]
    set near [trim_steps::measure [trim_values [trim_record 10.0 0.0 {9 86.0}]]]
    list [lindex $short 2] [lindex $near 2]
} -result {2 0}

test trim_steps-8 {the two zero codes must agree} -body {
    lindex [trim_steps::measure [trim_values [trim_record 10.0 0.0 {16 6.0}]]] 2
} -result 1

test trim_steps-9 {a missing code fails} -body {
    set text [trim_record 10.0]
    set dir [make_run [list trim.dat [join [lreplace [split $text \n] 7 7] \n]]]
    trim_steps::read [file join $dir trim.dat]
} -returnCodes error -match glob -result {trim_steps: *trim.dat has no value for code 7}

test trim_steps-10 {a garbled value fails} -body {
    trim_values [string map {"\n12 120.0\n" "\n12 1.2o2\n"} [trim_record 10.0]]
} -returnCodes error -match glob -result {trim_steps: *line 13 gives '1.2o2' for code 12}

test trim_steps-11 {a value of nan fails} -body {
    trim_values [string map {"\n12 120.0\n" "\n12 nan\n"} [trim_record 10.0]]
} -returnCodes error -match glob -result {trim_steps: *gives 'nan' for code 12}

test trim_steps-12 {a code given twice fails} -body {
    trim_values [string map {"\n12 120.0\n" "\n3 120.0\n"} [trim_record 10.0]]
} -returnCodes error -match glob -result {trim_steps: *gives code 3 twice}

test trim_steps-13 {a code out of range fails} -body {
    trim_values "[trim_record 10.0]32 0.0\n"
} -returnCodes error -match glob -result {trim_steps: *line 33 has no code from 0 to 31*}

test trim_steps-14 {a dead DAC fails} -body {
    trim_steps::measure [trim_values [trim_record 0.0 1.0]]
} -returnCodes error -result {trim_steps: codes -15 and +15 give the same value, so the DAC does nothing}

test trim_steps-15 {the post script prints both DACs and the total} -body {
    run_script trim_steps.tcl [trim_pair [trim_record 62.0] [trim_twos 134.0]]
} -match glob -result {0 {trim_steps: reading trim_in.dat
trim_steps: reading trim_out.dat
*in_step_uv = 62
in_full_scale_uv = 930
in_worst_step_error = 0
in_bad_steps = 0
out_step_uv = 71.4667
out_full_scale_uv = 1072
out_worst_step_error = 30
out_bad_steps = 31
bad_steps = 31}}

test trim_steps-16 {the post script fails on a missing record} -body {
    set dir [trim_pair [trim_record 62.0] [trim_record 134.0]]
    file delete [file join $dir trim_out.dat]
    run_script trim_steps.tcl $dir
} -match glob -result {1 {trim_steps: reading trim_in.dat
trim_steps: reading trim_out.dat
trim_steps: cannot read*trim_out.dat*}}
