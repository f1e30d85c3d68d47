# Capacitance that the top level's wires add to the nets between the leaves

namespace eval wire_loads {
    # net of the top level: the nets that make it up in each leaf
    variable joins {
        ib_a {bias_ref ib_a front_end ib_a}
        ib_b {bias_ref ib_b front_end ib_b}
        ib_d {bias_ref ib_d diff_stage ib}
        outp {front_end {outp senp} diff_stage inp}
        outn {front_end {outn senn} diff_stage inn}
        out {diff_stage {out fb}}
    }
}

proc wire_loads::say {text} {
    puts "wire_loads: $text"
}

# Quoted names and bare words of one record
proc wire_loads::fields {line} {
    set words {}
    foreach token [regexp -all -inline {"[^"]*"|\S+} $line] {
        lappend words [string trim $token \"]
    }
    return $words
}

proc wire_loads::number {value what} {
    if {![string is double -strict $value]} {
        error "wire_loads: $what is not a number: $value"
    }
    return $value
}

# Node that a name stands for, through the equiv records
proc wire_loads::node_of {aliases name} {
    while {[dict exists $aliases $name]} {
        set name [dict get $aliases $name]
    }
    return $name
}

proc wire_loads::add {dictname key value} {
    upvar 1 $dictname table
    if {[dict exists $table $key]} {
        set value [expr {[dict get $table $key] + $value}]
    }
    dict set table $key $value
}

# Read a flat Magic .ext file into {substrate coupling aliases}: the
# capacitance to substrate by node and the coupling by pair of nodes, both
# in fF, and the other names of each node
proc wire_loads::read_ext {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "wire_loads: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set scale ""
    set substrate [dict create]
    set coupling [dict create]
    set aliases [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [fields $line]
        set where "$path line $number"
        switch -- [lindex $words 0] {
            scale {
                if {[llength $words] != 4} {
                    error "wire_loads: scale record without three values at $where"
                }
                set scale [number [lindex $words 2] "capacitance scale at $where"]
            }
            node {
                if {$scale eq ""} {
                    error "wire_loads: node record before the scale record at $where"
                }
                if {[llength $words] < 4} {
                    error "wire_loads: short node record at $where"
                }
                set value [number [lindex $words 3] "node capacitance at $where"]
                add substrate [lindex $words 1] [expr {$value * $scale / 1000.0}]
            }
            equiv {
                if {[llength $words] != 3} {
                    error "wire_loads: equiv record without two names at $where"
                }
                set first [node_of $aliases [lindex $words 1]]
                set second [node_of $aliases [lindex $words 2]]
                if {$first ne $second} {
                    dict set aliases $second $first
                }
            }
            merge {
                error "wire_loads: $path is not flat (merge record at $where)"
            }
            cap {
                if {$scale eq ""} {
                    error "wire_loads: cap record before the scale record at $where"
                }
                if {[llength $words] != 4} {
                    error "wire_loads: cap record without two names and a value at $where"
                }
                lassign $words - first second value
                set value [number $value "coupling capacitance at $where"]
                add coupling [list $first $second] [expr {$value * $scale / 1000.0}]
            }
        }
    }
    if {[dict size $substrate] == 0} {
        error "wire_loads: no node record in $path"
    }
    say "read [dict size $substrate] nodes and [dict size $coupling] coupling capacitors from $path"
    return [list $substrate $coupling $aliases]
}

# Load of a group of nodes that form one net: their capacitance to
# substrate, and their coupling to every node outside the group
proc wire_loads::load {extraction names path} {
    lassign $extraction substrate coupling aliases
    set group {}
    foreach name $names {
        lappend group [node_of $aliases $name]
    }
    set total 0.0
    foreach name [lsort -unique $group] {
        if {![dict exists $substrate $name]} {
            error "wire_loads: no net $name in $path"
        }
        set total [expr {$total + [dict get $substrate $name]}]
    }
    dict for {pair value} $coupling {
        set inside 0
        foreach name $pair {
            incr inside [expr {[node_of $aliases $name] in $group}]
        }
        if {$inside == 1} {
            set total [expr {$total + $value}]
        }
    }
    return $total
}

proc wire_loads::main {argv} {
    variable joins
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        error "usage: tclsh scripts/wire_loads.tcl FOLDER ?INCLUDE?"
    }
    set folder [lindex $argv 0]
    foreach cell {pace_bridge bias_ref front_end diff_stage} {
        set path($cell) [file join $folder ${cell}_flat.ext]
        set extraction($cell) [read_ext $path($cell)]
    }

    # print each net's added load once every net is found
    set figures {}
    dict for {net parts} $joins {
        set whole [load $extraction(pace_bridge) [list $net] $path(pace_bridge)]
        set leaves 0.0
        foreach {cell group} $parts {
            set leaves [expr {$leaves + [load $extraction($cell) $group $path($cell)]}]
        }
        set added [expr {$whole - $leaves}]
        if {$added < 0} {
            error [format "wire_loads: %s reads %.2f fF in the whole, less than the %.2f fF of its leaves" \
                $net $whole $leaves]
        }
        say [format "%s: %.2f fF in the whole, %.2f fF in the leaves alone" $net $whole $leaves]
        lappend figures ${net}_fF [format %.2f $added]
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
    if {[llength $argv] == 2} {
        write_include [lindex $argv 1] $figures
    }
}

# Write the loads as capacitors for the stability deck to include
proc wire_loads::write_include {path figures} {
    set lines [list "* Top-level wire loads, generated by scripts/wire_loads.tcl (make wire-loads)"]
    foreach {name value} $figures {
        set net [string range $name 0 end-3]
        lappend lines "XCW_$net $net 0 cparasitic c=${value}f"
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    say "wrote $path"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {wire_loads::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
