# Trim DAC step check

source [file join [file dirname [info script]] wrdata.tcl]

namespace eval trim_steps {
    variable codes 32

    # A step may miss its size by half a step, as the trim search assumes
    variable tolerance 0.5

    # record files of the bench and the prefix of their figures
    variable records {in trim_in.dat out trim_out.dat}
}

# Measured value of every code, as a dict of code -> value
proc trim_steps::read {path} {
    variable codes
    set text [wrdata::slurp $path trim_steps]
    set values [dict create]
    set row 0
    foreach line [split $text \n] {
        incr row
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 2} {
            error "trim_steps: $path line $row is garbled: '$line'"
        }
        lassign $line code value
        if {![string is integer -strict $code] || $code < 0 || $code >= $codes} {
            error "trim_steps: $path line $row has no code from 0 to [expr {$codes - 1}]: '$line'"
        }
        if {![wrdata::number $value]} {
            error "trim_steps: $path line $row gives '$value' for code $code"
        }
        if {[dict exists $values $code]} {
            error "trim_steps: $path gives code $code twice"
        }
        dict set values $code $value
    }
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $values $code]} {
            error "trim_steps: $path has no value for code $code"
        }
    }
    return $values
}

# Code of a signed trim: bit 4 the sign, bits 0 to 3 the magnitude
proc trim_steps::code {trim} {
    expr {$trim < 0 ? 16 - $trim : $trim}
}

# Step size, worst step error in steps and count of bad steps, walking the
# codes from -15 to +15 in sign-and-magnitude order
proc trim_steps::measure {values} {
    variable tolerance
    set low [dict get $values [trim_steps::code -15]]
    set high [dict get $values [trim_steps::code 15]]
    set step [expr {($high - $low) / 30.0}]
    if {$step == 0.0} {
        error "trim_steps: codes -15 and +15 give the same value, so the DAC does nothing"
    }

    set worst 0.0
    set bad 0
    for {set trim -15} {$trim < 15} {incr trim} {
        set size [expr {([dict get $values [trim_steps::code [expr {$trim + 1}]]] \
            - [dict get $values [trim_steps::code $trim]]) / $step}]
        set error [expr {abs($size - 1.0)}]
        if {$error > $worst} {
            set worst $error
        }
        if {$error > $tolerance} {
            incr bad
            puts "trim_steps: step from $trim to [expr {$trim + 1}] is [format %.3g $size] steps"
        }
    }

    # both zero codes give no trim
    set zero [expr {abs([dict get $values 16] - [dict get $values 0]) / abs($step)}]
    if {$zero > $worst} {
        set worst $zero
    }
    if {$zero > $tolerance} {
        incr bad
        puts "trim_steps: codes 00000 and 10000 differ by [format %.3g $zero] steps"
    }
    list $step $worst $bad
}

proc trim_steps::main {argv} {
    variable records
    set dir [wrdata::rundir $argv]

    # measure every record before printing, so a bad one prints no figure
    set results {}
    foreach {name file} $records {
        puts "trim_steps: reading $file"
        lappend results $name [trim_steps::measure [trim_steps::read [file join $dir $file]]]
    }

    set total 0
    foreach {name result} $results {
        lassign $result step worst bad
        puts [format "%s_step_uv = %.6g" $name $step]
        puts [format "%s_full_scale_uv = %.6g" $name [expr {15 * $step}]]
        puts [format "%s_worst_step_error = %.4g" $name $worst]
        puts "${name}_bad_steps = $bad"
        incr total $bad
    }
    puts "bad_steps = $total"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {trim_steps::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
