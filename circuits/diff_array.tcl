# diff_stage resistor segments

set segments 10
set length 76.94
set here [file dirname [info script]]
set targets [list [file join $here diff_stage.spice] [file join $here diff_stage_chop.spice]]
set first "* generated segments begin"
set last "* generated segments end"

# Write one unit as its segments in series
proc unit {name from to} {
    global segments length
    set lines {}
    set node $from
    for {set k 1} {$k <= $segments} {incr k} {
        set next [expr {$k == $segments ? $to : "[string tolower $name]_$k"}]
        lappend lines "X${name}_$k $node $next vss rppd w=1u l=${length}u b=0"
        set node $next
    }
    return $lines
}

# Write a chain of ten units, joined at nodes prefix1 to prefix9
proc chain {name from to prefix} {
    set lines {}
    set node $from
    set letters {A B C D E F G H I J}
    foreach letter $letters index {1 2 3 4 5 6 7 8 9 10} {
        set next [expr {$letter eq "J" ? $to : "$prefix$index"}]
        lappend lines {*}[unit $name$letter $node $next]
        set node $next
    }
    return $lines
}

set lines [list $first]
lappend lines "" "* input resistors"
lappend lines {*}[unit R1 inn nn] {*}[unit R3 inp np]
lappend lines "" "* feedback resistor"
lappend lines {*}[chain R2 nn fb f]
lappend lines "" "* reference resistor"
lappend lines {*}[chain R4 np ref r]
lappend lines "" $last

# Replace the block between the markers in each difference stage
foreach spice $targets {
    set handle [open $spice]
    set text [read $handle]
    close $handle
    set begin [string first $first $text]
    set end [string first $last $text]
    if {$begin < 0 || $end < $begin} {
        error "diff_array: no array markers in $spice"
    }
    set text [string replace $text $begin [expr {$end + [string length $last] - 1}] [join $lines \n]]
    set handle [open $spice w]
    puts -nonewline $handle $text
    close $handle
    puts "diff_array: wrote [expr {22 * $segments}] segments of ${length} um into $spice"
}
