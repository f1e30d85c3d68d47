# trim search tests

source [file join $root scripts trim_search.tcl]

# Residual of a sign-and-magnitude DAC at one word: raw + step * trim
proc search_dac {raw step word} {
    set magnitude [expr {$word & 15}]
    set trim [expr {$word & 16 ? -$magnitude : $magnitude}]
    expr {$raw + $step * $trim}
}

# Residual of a table of signed code -> value, read through the word
proc search_table {values word} {
    set magnitude [expr {$word & 15}]
    dict get $values [expr {$word & 16 ? -$magnitude : $magnitude}]
}

# Table of a steep DAC with some codes replaced
proc search_values {replace} {
    set values [dict create]
    for {set code -15} {$code <= 15} {incr code} {
        dict set values $code [expr {0.5e-3 + 1e-3 * $code}]
    }
    dict merge $values $replace
}

# Words from -15 to 15, as the sweep runs them
proc search_words {} {
    set words {}
    for {set code -15} {$code <= 15} {incr code} {
        lappend words [trim_search::word $code]
    }
    return $words
}

# One record line: word, plot, outp-outn, out-ref, supply, then the bit levels
proc search_line {word plot across offset {levels ""}} {
    if {$levels eq ""} {
        set levels [lmap bit [trim_search::bits $word] {expr {3.3 * $bit}}]
    }
    join [list $word $plot $across $offset 3.3 {*}$levels] " "
}

# Record text of a sweep: outp-outn from a DAC of step 1.24 mV at outp - outn,
# and out - ref as ten times that plus opamp_out's share
proc search_record {raw {share 0.0}} {
    set lines {}
    set plot 0
    foreach word [search_words] {
        set across [search_dac $raw 1.24e-3 $word]
        lappend lines [search_line $word op[incr plot] $across [expr {10.0 * $across + $share}]]
    }
    return "[join $lines \n]\n"
}

proc search_read {text {words ""}} {
    if {$words eq ""} {
        set words [search_words]
    }
    set dir [make_run [list record.dat $text]]
    trim_search::read [file join $dir record.dat] $words
}

# Records {sweep ref} of a trim_d run whose share at out is raw + step * trim,
# with the ratios' term at out added at vcm only
proc search_d_records {across raw step ratio} {
    set sweep [dict create]
    foreach word [search_words] {
        dict set sweep $word [list $across [expr {10.0 * $across + [search_dac $raw $step $word] + $ratio}]]
    }
    list $sweep [dict create 0 [list $across [expr {10.0 * $across + $raw}]]]
}

test trim_search-1 {codes are sign and magnitude: -3 is 10011} -body {
    list [trim_search::word -3] [trim_search::bits [trim_search::word -3]] [trim_search::word 15] \
        [trim_search::word -15] [trim_search::code 19] [trim_search::code 16] [trim_search::code 29]
} -result {19 {1 1 0 0 1} 15 31 -3 0 -13}

test trim_search-2 {a code out of range fails} -body {
    trim_search::word -16
} -returnCodes error -result {trim_search: code '-16' is not from -15 to 15}

test trim_search-3 {known answer: 400 uV at 124 uV a step needs -3} -body {
    lassign [trim_search::search {search_dac 400e-6 124e-6} 62e-6] code residual
    list $code [format %.4g [expr {1e6 * $residual}]]
} -result {-3 28}

test trim_search-4 {the search drives the 31 distinct words and never 10000} -body {
    set ::search_seen {}
    proc search_logged {word} {
        lappend ::search_seen $word
        search_dac 400e-6 124e-6 $word
    }
    trim_search::search search_logged 62e-6
    list [llength $::search_seen] [lsort -integer -unique $::search_seen]
} -result {31 {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31}}

test trim_search-5 {a DAC of reversed polarity takes the opposite code} -body {
    lassign [trim_search::search {search_dac 400e-6 -124e-6} 62e-6] code residual
    list $code [format %.4g [expr {1e6 * $residual}]]
} -result {3 28}

test trim_search-6 {a negative code reaches the DAC as sign and magnitude} -body {
    # Two's complement would drive 11101, which this DAC reads as -13.
    lindex [trim_search::search {search_dac -1.5e-3 -124e-6} 62e-6] 0
} -result -12

test trim_search-7 {the smaller residual wins, in either order} -body {
    set first [trim_search::search [list search_table [search_values {4 10e-6 -7 -12e-6}]] 62e-6]
    set second [trim_search::search [list search_table [search_values {4 12e-6 -7 -10e-6}]] 62e-6]
    list [lindex $first 0] [lindex $second 0]
} -result {4 -7}

test trim_search-8 {a dead DAC fails} -body {
    trim_search::search {search_dac 400e-6 1e-9} 62e-6
} -returnCodes error -match glob -result {trim_search: codes -15 and 15 differ by only *, so the DAC does not trim}

test trim_search-9 {a record reads as word -> outp-outn and out-ref} -body {
    set points [search_read [search_record 3.1e-3 2e-3]]
    list [dict size $points] [lmap value [dict get $points 0] {format %.4g $value}] \
        [lmap value [dict get $points 19] {format %.4g $value}]
} -result {31 {0.0031 0.033} {-0.00062 -0.0042}}

test trim_search-10 {a missing record fails} -body {
    trim_search::read [file join [tcltest::makeDirectory search_empty] f_sweep.dat] [search_words]
} -returnCodes error -match glob -result {trim_search: cannot read *f_sweep.dat}

test trim_search-11 {a missing word fails} -body {
    search_read [join [lreplace [split [search_record 0.0] \n] 4 4] \n]
} -returnCodes error -match glob -result {trim_search: *holds words *, expected *}

test trim_search-12 {a garbled value fails} -body {
    search_read [string map {"op5 " "op5 1.2o3"} [search_record 0.0]]
} -returnCodes error -match glob -result {trim_search: *line 5 gives '1.2o3*' for word 27}

test trim_search-13 {a value of nan fails} -body {
    set lines [split [search_record 0.0] \n]
    lset lines 2 [search_line 29 op3 nan 0.0]
    search_read [join $lines \n]
} -returnCodes error -match glob -result {trim_search: *line 3 gives 'nan' for word 29}

test trim_search-14 {a short line fails} -body {
    search_read "[search_record 0.0]0 op40 1e-3\n"
} -returnCodes error -match glob -result {trim_search: *line 32 is garbled: '0 op40 1e-3'}

test trim_search-15 {a repeated plot means an operating point that did not run} -body {
    search_read [string map {" op6 " " op5 "} [search_record 0.0]]
} -returnCodes error -match glob -result {trim_search: *line 6 repeats plot op5, so its operating point did not run}

test trim_search-16 {bits driven as two's complement fail} -body {
    # code -3 driven as 11101
    set lines [split [search_record 0.0] \n]
    lset lines 12 [search_line 19 op13 0.0 0.0 {3.3 0 3.3 3.3 3.3}]
    search_read [join $lines \n]
} -returnCodes error -match glob -result {trim_search: *line 13 drives bit 1 at 0 V, not 1 for word 19}

test trim_search-17 {the trim_f sweep finds the code from outp - outn} -body {
    set points [search_read [search_record 3.3e-3]]
    lassign [trim_search::search [list trim_search::residual f $points 0.0] 62e-6] code residual
    list $code [format %.4g [expr {1e6 * $residual}]]
} -result {-3 -42}

test trim_search-18 {trim_d takes opamp_out's share less the ratios' term, not trim_f's residual} -body {
    # outp - outn of 0.5 mV and a ratios' term of 1.6 mV at out must not move trim_d
    lassign [search_d_records 0.5e-3 6.2e-3 1.49e-3 1.6e-3] sweep ref
    set ratio [expr {[trim_search::share [dict get $sweep 0]] - [trim_search::share [dict get $ref 0]]}]
    lassign [trim_search::search [list trim_search::residual d $sweep $ratio] 7.5e-6] code residual
    list $code [format %.4g [expr {1e3 * $ratio}]] [format %.4g [expr {1e6 * $residual}]]
} -result {-4 1.6 2.4}

test trim_search-19 {known answer of the figures} -body {
    set f_sweep [dict create 0 {3.1e-3 0.0371} 19 {-0.62e-3 0.0016}]
    set f_ref [dict create 0 {3.1e-3 0.0365}]
    lassign [search_d_records -0.62e-3 6.2e-3 1.49e-3 1.6e-3] d_sweep d_ref
    set figures [trim_search::figures [list $f_sweep $f_ref] -3 [list $d_sweep $d_ref] -4]
    dict map {name value} $figures {format %.4g $value}
} -result {trim_f_code -3 trim_d_code -4 offset_f_raw_uv 310 offset_d_raw_uv 55 offset_raw_uv 371 offset_f_trim_uv -62 offset_d_trim_uv 2.4 offset_trim_uv -43.6 offset_ratio_uv 16}

test trim_search-20 {a second run with another mismatch fails} -body {
    set f_sweep [dict create 0 {3.1e-3 0.0371} 19 {-0.60e-3 0.0016}]
    set f_ref [dict create 0 {3.1e-3 0.0365}]
    lassign [search_d_records -0.62e-3 6.2e-3 1.49e-3 1.6e-3] d_sweep d_ref
    trim_search::figures [list $f_sweep $f_ref] -3 [list $d_sweep $d_ref] -4
} -returnCodes error -match glob -result {trim_search: trim_f code -3 moved by 2 uV at the input between the runs, so the mismatch was not kept}

# Run the bench with a stand-in ngspice that copies a case file into the
# record or fails, returning {status output}
proc search_bench {mode {case ""}} {
    set dir [tcltest::makeDirectory search_bench[incr ::search_count]]
    set bin [file join $dir bin]
    file mkdir $bin
    set fake [file join $bin ngspice]
    set channel [open $fake w]
    puts $channel "#!/bin/sh"
    switch $mode {
        copy {puts $channel "cp '$case' f_sweep.dat; cp '$case' f_ref.dat; echo 'No. of Data Rows : 1'"}
        silent {puts $channel "echo 'No. of Data Rows : 1'"}
        error {puts $channel "echo 'Error: no such device'"}
        status {puts $channel "exit 3"}
    }
    close $channel
    file attributes $fake -permissions 0755
    foreach name {header.spice cells.spice} {
        close [open [file join $dir $name] w]
    }

    set path $::env(PATH)
    set ::env(PATH) "$bin:$path"
    set ::env(SIGNOFF_DIR) $dir
    set ::env(SIGNOFF_HEADER) [file join $dir header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $dir cells.spice]
    set result [run_script trim_search.tcl]
    set ::env(PATH) $path
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
    return $result
}
set search_count 0

test trim_search-21 {the bench fails when ngspice writes no record} -body {
    lassign [search_bench silent] status output
    list $status [string match "*cannot read*f_sweep.dat*" $output]
} -result {1 1}

test trim_search-22 {the bench fails on a garbled record} -body {
    lassign [search_bench copy [file join $cases trim_search_garbled.dat]] status output
    list $status [string match "*line 3 gives '-1.2E-O4' for word 29*" $output] [string match "*= *" $output]
} -result {1 1 0}

test trim_search-23 {the bench fails on an ngspice error} -body {
    lassign [search_bench error] status output
    list $status [string match "*ngspice failed on f.sp: Error: no such device*" $output]
} -result {1 1}

test trim_search-24 {the bench fails when ngspice exits non-zero} -body {
    lassign [search_bench status] status output
    list $status [string match "*ngspice failed on f.sp*" $output]
} -result {1 1}

test trim_search-25 {the bench fails outside signoff} -body {
    unset -nocomplain ::env(SIGNOFF_DIR)
    set result [run_script trim_search.tcl]
    list [lindex $result 0] [string match "*SIGNOFF_DIR is not set*" [lindex $result 1]]
} -result {1 1}
