# Trim search of pace_bridge_chop

source [file join [file dirname [info script]] wrdata.tcl]

namespace eval trim_search {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable deck [file join $root benches records trim_search.sp]

    # gains of the input stage and the difference stage
    variable g1 10.0
    variable g2 10.0

    # common modes of the trimmed point and of the ratios' term
    variable vcm 1.0
    variable vref 1.5

    # Refuse a DAC whose codes -15 to +15 span less than 15 of half its nominal
    # step (124 uV at the input for trim_f, 14.9 uV for trim_d), because the
    # search would then return code 0 from a dead or disconnected DAC.
    variable least_step {f 62e-6 d 7.5e-6}

    # Two runs of one sample draw the same mismatch from one seed and one
    # netlist; the second run's first point must repeat the first run's.
    variable repeat_tolerance 0.5e-6
}

# Word of a signed code: bit 4 the sign, bits 0 to 3 the magnitude
proc trim_search::word {code} {
    if {![string is integer -strict $code] || $code < -15 || $code > 15} {
        error "trim_search: code '$code' is not from -15 to 15"
    }
    expr {$code < 0 ? 16 - $code : $code}
}

# Signed code of a word; 10000 reads as 0
proc trim_search::code {word} {
    if {![string is integer -strict $word] || $word < 0 || $word > 31} {
        error "trim_search: word '$word' is not from 0 to 31"
    }
    expr {$word < 16 ? $word : 16 - $word}
}

# Bits 0 to 4 of a word
proc trim_search::bits {word} {
    lmap place {0 1 2 3 4} {expr {($word >> $place) & 1}}
}

# The 31 distinct codes, smallest magnitude first so that a tie keeps the smaller trim
proc trim_search::codes {} {
    set codes 0
    for {set magnitude 1} {$magnitude <= 15} {incr magnitude} {
        lappend codes $magnitude -$magnitude
    }
    return $codes
}

# Code whose residual is nearest zero. measure is a command prefix that takes
# a word and returns the residual; returns {code residual}.
proc trim_search::search {measure least_step} {
    set values [dict create]
    foreach code [trim_search::codes] {
        set value [{*}$measure [trim_search::word $code]]
        if {![wrdata::number $value]} {
            error "trim_search: code $code gives '$value'"
        }
        dict set values $code $value
    }

    # check that the DAC moves the residual
    set span [expr {abs([dict get $values 15] - [dict get $values -15])}]
    if {$span < 15 * $least_step} {
        error "trim_search: codes -15 and 15 differ by only [format %.3g $span], so the DAC does not trim"
    }

    set best ""
    dict for {code value} $values {
        if {$best eq "" || abs($value) < abs([lindex $best 1])} {
            set best [list $code $value]
        }
    }
    return $best
}

# Points of one record, as a dict of word -> {outp-outn out-ref}, holding
# exactly the given words in order. Each line carries its plot, the supply
# and the bus's bit levels, which must spell its word.
proc trim_search::read {path words} {
    set text [wrdata::slurp $path trim_search]
    set points [dict create]
    set plots {}
    set row 0
    foreach line [split $text \n] {
        incr row
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line} count] || $count != 10} {
            error "trim_search: $path line $row is garbled: '$line'"
        }
        set values [lassign $line word plot]
        if {![string is integer -strict $word] || $word < 0 || $word > 31} {
            error "trim_search: $path line $row has no word from 0 to 31: '$line'"
        }
        foreach value $values {
            if {![wrdata::number $value]} {
                error "trim_search: $path line $row gives '$value' for word $word"
            }
        }
        if {[dict exists $points $word]} {
            error "trim_search: $path gives word $word twice"
        }

        # a failed operating point leaves the previous plot current
        if {$plot in $plots} {
            error "trim_search: $path line $row repeats plot $plot, so its operating point did not run"
        }
        lappend plots $plot

        set levels [lassign $values across offset supply]
        if {$supply < 1.0} {
            error "trim_search: $path line $row has a supply of $supply V"
        }
        foreach place {0 1 2 3 4} bit [trim_search::bits $word] level $levels {
            if {abs($level / $supply - $bit) > 0.01} {
                error "trim_search: $path line $row drives bit $place at $level V, not $bit for word $word"
            }
        }
        dict set points $word [list $across $offset]
    }
    if {[dict keys $points] ne $words} {
        error "trim_search: $path holds words [list [dict keys $points]], expected [list $words]"
    }
    return $points
}

# Netlist lines that drive trim_f or trim_d: a swept bus follows the index
# through the given words, a fixed one holds its word
proc trim_search::drives {bus words} {
    set lines {}
    set levels [lmap word $words {trim_search::bits $word}]
    foreach place {0 1 2 3 4} {
        set bits [lmap bits $levels {lindex $bits $place}]
        lappend lines [trim_search::drive $bus$place $bits]
    }
    if {$bus eq "f"} {
        lappend lines [trim_search::drive f4b [lmap bits $levels {expr {1 - [lindex $bits 4]}}]]
    }
    return $lines
}

# One bit's source: its levels at index 0, 1, 2 and on, or one fixed level
proc trim_search::drive {net bits} {
    if {[llength $bits] == 1} {
        return "E$net $net 0 vdd 0 $bits"
    }
    set table {}
    set index 0
    foreach bit $bits {
        lappend table "$index,$bit"
        incr index
    }
    return "B$net $net 0 V = v(vdd) * pwl(v(index), [join $table {, }])"
}

# Control lines of one operating point at an index, appended to a record
proc trim_search::point {bus index word record} {
    set lines [list "alter vindex dc = $index" "op" "let across = v(outp) - v(outn)" "let offset = v(out) - v(ref)" \
        "let supply = v(vdd)"]
    foreach place {0 1 2 3 4} {
        lappend lines "let bit$place = v($bus$place)"
    }
    lappend lines "echo \"$word \$curplot \$&across \$&offset \$&supply \$&bit0 \$&bit1 \$&bit2 \$&bit3 \$&bit4\" >> $record"
}

# Drives and control section of one run: the swept bus through every word with
# the other bus fixed, at vcm, then at the swept bus's word 0 with the common
# mode at ref
proc trim_search::run {bus words other other_word} {
    variable vcm
    variable vref
    set zero [lsearch -exact $words 0]
    if {$zero < 0} {
        error "trim_search: the sweep of trim_$bus holds no word 0"
    }
    set lines [list "* trim_$bus set by the index, codes [trim_search::code [lindex $words 0]] to [trim_search::code [lindex $words end]]" \
        "Vindex index 0 0" {*}[trim_search::drives $bus $words] \
        "" "* trim_$other held at code [trim_search::code $other_word]" {*}[trim_search::drives $other [list $other_word]] \
        "" ".control" "set numdgt=12"]
    lappend lines "" "* every code at vcm $vcm V" "alter vcm dc = $vcm"
    set index 0
    foreach word $words {
        lappend lines {*}[trim_search::point $bus $index $word ${bus}_sweep.dat]
        incr index
    }
    lappend lines "" "* no trim_$bus with the common mode at ref" "alter vcm dc = $vref" \
        {*}[trim_search::point $bus $zero 0 ${bus}_ref.dat]
    lappend lines ".endc"
    join $lines \n
}

# Write one deck: the bench's circuit with this run's header and netlist in front
proc trim_search::write_deck {path header netlist run} {
    variable deck
    set lines [split [string trimright [wrdata::slurp $deck trim_search] \n] \n]
    if {[lindex $lines end] ne ".end"} {
        error "trim_search: $deck does not end with .end"
    }
    set text [join [list [lindex $lines 0] ".include $header" ".include $netlist" \
        {*}[lrange $lines 1 end-1] $run ".end"] \n]
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Run one deck in the current folder, failing on any error that ngspice reports
proc trim_search::ngspice {deck} {
    set log [file rootname $deck].log
    foreach record [glob -nocomplain [file rootname $deck]_*.dat] {
        file delete $record
    }
    set status [catch {exec ngspice -b $deck >& $log} message]
    set text [wrdata::slurp $log trim_search]
    if {$status} {
        error "trim_search: ngspice failed on $deck: $message"
    }
    if {[regexp -line {^.*([Ee]rror|[Ff]atal|aborted|interrupted|Transient op).*$} $text line]} {
        error "trim_search: ngspice failed on $deck: $line"
    }
}

# Records of one run as {sweep ref}
proc trim_search::records {bus words} {
    list [trim_search::read ${bus}_sweep.dat $words] [trim_search::read ${bus}_ref.dat {0}]
}

# Share of opamp_out at out: out - ref - g2 (outp - outn)
proc trim_search::share {point} {
    variable g2
    lassign $point across offset
    expr {$offset - $g2 * $across}
}

# Residual at the input at one word: the input stage's from outp - outn, or
# opamp_out's share less the ratios' term
proc trim_search::residual {bus points ratio word} {
    variable g1
    variable g2
    if {![dict exists $points $word]} {
        error "trim_search: no point of word $word"
    }
    set point [dict get $points $word]
    if {$bus eq "f"} {
        return [expr {[lindex $point 0] / $g1}]
    }
    expr {([trim_search::share $point] - $ratio) / ($g1 * $g2)}
}

# Figures of a finished search from the two runs' records. Each record is
# {sweep ref} as trim_search::records gives it.
proc trim_search::figures {f_records f_code d_records d_code} {
    variable g1
    variable g2
    variable repeat_tolerance
    lassign $f_records f_sweep f_ref
    lassign $d_records d_sweep d_ref
    set f_word [trim_search::word $f_code]
    set d_word [trim_search::word $d_code]
    set gain [expr {$g1 * $g2}]

    # check that the second run drew the first run's mismatch
    set first [dict get $f_sweep $f_word]
    set again [dict get $d_sweep 0]
    set moved [expr {max(abs([lindex $first 0] - [lindex $again 0]) / $g1, \
        abs([lindex $first 1] - [lindex $again 1]) / $gain)}]
    if {$moved > $repeat_tolerance} {
        error "trim_search: trim_f code $f_code moved by [format %.3g [expr {1e6 * $moved}]] uV at the input between the runs, so the mismatch was not kept"
    }

    # ratios' term at out, from the common mode at ref
    set ratio_raw [expr {[trim_search::share [dict get $f_sweep 0]] - [trim_search::share [dict get $f_ref 0]]}]
    set ratio [expr {[trim_search::share [dict get $d_sweep 0]] - [trim_search::share [dict get $d_ref 0]]}]

    set raw [dict get $f_sweep 0]
    set trimmed [dict get $d_sweep $d_word]
    dict create \
        trim_f_code $f_code \
        trim_d_code $d_code \
        offset_f_raw_uv [expr {1e6 * [lindex $raw 0] / $g1}] \
        offset_d_raw_uv [expr {1e6 * ([trim_search::share $raw] - $ratio_raw) / $gain}] \
        offset_raw_uv [expr {1e6 * [lindex $raw 1] / $gain}] \
        offset_f_trim_uv [expr {1e6 * [lindex $trimmed 0] / $g1}] \
        offset_d_trim_uv [expr {1e6 * ([trim_search::share $trimmed] - $ratio) / $gain}] \
        offset_trim_uv [expr {1e6 * [lindex $trimmed 1] / $gain}] \
        offset_ratio_uv [expr {1e6 * $ratio / $gain}]
}

# Environment value that signoff sets, failing when it is absent
proc trim_search::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "trim_search: SIGNOFF_$name is not set; run this bench through signoff"
    }
    return $::env(SIGNOFF_$name)
}

proc trim_search::main {} {
    variable least_step
    set dir [trim_search::setting DIR]
    set header [trim_search::setting HEADER]
    set netlist [trim_search::setting NETLIST]
    set corner [trim_search::setting CORNER]
    set words {}
    for {set code -15} {$code <= 15} {incr code} {
        lappend words [trim_search::word $code]
    }
    cd $dir

    # search trim_f on outp - outn with trim_d at 0
    puts "trim_search: trim_f over 31 codes at $corner"
    trim_search::write_deck f.sp $header $netlist [trim_search::run f $words d 0]
    trim_search::ngspice f.sp
    set f_records [trim_search::records f $words]
    set f_sweep [lindex $f_records 0]
    lassign [trim_search::search [list trim_search::residual f $f_sweep 0.0] [dict get $least_step f]] f_code
    puts "trim_search: trim_f code $f_code"

    # search trim_d on opamp_out's share with trim_f set
    puts "trim_search: trim_d over 31 codes"
    trim_search::write_deck d.sp $header $netlist [trim_search::run d $words f [trim_search::word $f_code]]
    trim_search::ngspice d.sp
    set d_records [trim_search::records d $words]
    lassign $d_records d_sweep d_ref
    set ratio [expr {[trim_search::share [dict get $d_sweep 0]] - [trim_search::share [dict get $d_ref 0]]}]
    lassign [trim_search::search [list trim_search::residual d $d_sweep $ratio] [dict get $least_step d]] d_code
    puts "trim_search: trim_d code $d_code"

    # figures, after every check has passed
    dict for {name value} [trim_search::figures $f_records $f_code $d_records $d_code] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {trim_search::main} message]} {
        puts stderr $message
        exit 1
    }
}
