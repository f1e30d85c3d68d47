# Error budget by device group

source [file join [file dirname [info script]] montecarlo.tcl]
source [file join [file dirname [info script]] wrdata.tcl]

namespace eval budget {
    # Each group names the devices that keep their mismatch, by subcircuit and
    # instance pattern. Every other kit device gets mm_ok=0.
    variable groups {
        input_pairs          {opamp_in {XM1 XM2}}
        input_mirrors        {opamp_in {XM3* XM4* XMC*}}
        tails_boosters       {opamp_in {XM5 XM5C XMS XMB XMNS XMNB XMP0 XMP1 XMN0}}
        second_stages        {opamp_in {XM6 XM7 XRZ XCC}}
        gain_network         {gain_net *}
        difference_resistors {diff_stage XR*}
        opamp_out            {opamp_out *}
        bias_ref             {bias_ref *}
    }

    # kit devices whose model takes mm_ok, and those without mismatch
    variable matched {sg13_hv_pmos sg13_hv_nmos rppd cap_cmim}
    variable plain {cparasitic}
}

proc budget::group {name} {
    variable groups
    if {![dict exists $groups $name]} {
        error "budget: unknown group '$name' (have: [dict keys $groups])"
    }
    return [dict get $groups $name]
}

proc budget::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc budget::is_comment {line} {
    set trimmed [string trim $line]
    expr {$trimmed eq "" || [string index $trimmed 0] eq "*"}
}

# Line text without its inline comment
proc budget::code {line} {
    set cut [string first ";" $line]
    if {$cut >= 0} {
        set line [string range $line 0 [expr {$cut - 1}]]
    }
    return $line
}

# Subcircuit names defined in a netlist
proc budget::subcircuits {text} {
    set names {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    return $names
}

# Model of an instance line: the last word before the first parameter
proc budget::model {statement} {
    regsub -all {\s*=\s*} $statement = statement
    set model ""
    foreach word [lrange [regexp -all -inline {\S+} $statement] 1 end] {
        if {[string first = $word] >= 0} break
        set model [string tolower $word]
    }
    return $model
}

proc budget::append_switch {line} {
    set cut [string first ";" $line]
    if {$cut < 0} {
        return "[string trimright $line] mm_ok=0"
    }
    set head [string range $line 0 [expr {$cut - 1}]]
    set kept [string trimright $head]
    set gap [string range $head [string length $kept] end]
    if {$gap eq ""} {
        set gap " "
    }
    return "$kept mm_ok=0$gap[string range $line $cut end]"
}

# Netlist text with mm_ok=0 on every kit device outside the group. Returns
# {text kept switched}, the counts of devices left alone and turned off.
proc budget::edit {text group own} {
    variable matched
    variable plain
    set lines [split $text \n]
    set count [llength $lines]
    set cell ""
    set kept 0
    set switched 0

    for {set index 0} {$index < $count} {incr index} {
        set line [lindex $lines $index]
        if {[budget::is_comment $line]} continue
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set cell [string tolower $name]
            continue
        }
        if {[regexp -nocase {^\s*\.ends} $line]} {
            set cell ""
            continue
        }
        if {![regexp -nocase {^\s*x(\S*)} $line -> suffix]} continue

        # gather continuation lines, which may have comments between them
        set last $index
        set statement [budget::code $line]
        for {set next [expr {$index + 1}]} {$next < $count} {incr next} {
            set following [lindex $lines $next]
            if {[regexp {^\s*\+(.*)$} $following -> rest]} {
                set last $next
                append statement " " [budget::code $rest]
            } elseif {![budget::is_comment $following]} {
                break
            }
        }

        regexp {^\s*(\S+)} $statement -> device
        set model [budget::model $statement]
        if {$model in $plain || $model in $own} {
            set index $last
            continue
        }
        if {$model ni $matched} {
            error "budget: $device in '$cell' uses '$model', which is not a known kit device"
        }
        if {[regexp -nocase {(^|\s)mm_ok\s*=} $statement]} {
            error "budget: $device in '$cell' already sets mm_ok"
        }

        set inside 0
        foreach {subcircuit patterns} $group {
            if {$subcircuit ne $cell} continue
            foreach pattern $patterns {
                if {[string match -nocase $pattern $device]} {
                    set inside 1
                }
            }
        }
        if {$inside} {
            incr kept
        } else {
            lset lines $last [budget::append_switch [lindex $lines $last]]
            incr switched
        }
        set index $last
    }
    list [join $lines \n] $kept $switched
}

# Cell names, schematic pattern and each cell's own file list from a
# configuration's [library] table and [[cell]] entries
proc budget::library {config} {
    set table ""
    set cells {}
    set schematic ""
    set name ""
    set files [dict create]
    set open ""
    foreach line [split $config \n] {
        # gather a schematic list that runs over several lines
        if {$open ne "" && [regexp {^\s*\[+[^\]]+\]+\s*$} $line]} {
            error "budget: a \[\[cell\]\] schematic list is never closed"
        }
        if {$open ne ""} {
            append open " " $line
            if {[string first "\]" $line] < 0} {
                continue
            }
            set line $open
            set open ""
        } elseif {$table eq "cell" && [regexp {^\s*schematic\s*=\s*\[[^\]]*$} $line]} {
            set open $line
            continue
        }
        if {[regexp {^\s*\[+([^\]]+)\]+\s*$} $line -> table]} {
            set name ""
            continue
        }
        if {$table eq "library"} {
            if {[regexp {^\s*cells\s*=\s*\[(.*)\]\s*$} $line -> list]} {
                set cells [regexp -all -inline {[A-Za-z0-9_]+} $list]
            }
            regexp {^\s*schematic\s*=\s*"([^"]*)"} $line -> schematic
        } elseif {$table eq "cell"} {
            regexp {^\s*name\s*=\s*"([^"]*)"} $line -> name
            if {[regexp {^\s*schematic\s*=\s*(.*)$} $line -> value]} {
                if {$name eq ""} {
                    error "budget: a \[\[cell\]\] entry gives a schematic before its name"
                }
                dict set files $name [regexp -all -inline {[^\s",\[\]]+} $value]
            }
        }
    }
    if {$open ne ""} {
        error "budget: a \[\[cell\]\] schematic list is never closed"
    }
    if {[llength $cells] == 0 || [string first "{cell}" $schematic] < 0} {
        error "budget: the configuration has no \[library\] cells and schematic pattern"
    }
    list $cells $schematic $files
}

# The sign-off configuration without layouts and faults, on the edited copies
proc budget::configuration {config schematic title} {
    if {![regexp -line {^include\s*=\s*"signoff/pace_bridge\.limits\.toml"} $config]} {
        error "budget: the configuration does not include signoff/pace_bridge.limits.toml"
    }
    set result [list "# $title"]
    set table ""
    set drop 0
    set first 1
    foreach line [split [string trimright $config \n] \n] {
        if {$first && [string match "#*" $line]} {
            set first 0
            continue
        }
        set first 0
        if {[regexp {^\s*(\[+)([^\]]+)\]+\s*$} $line -> brackets table]} {
            set drop [expr {$brackets eq "\[\[" && $table in {cell fault}}]
        }
        if {$drop} continue
        if {$table eq "library" && [regexp {^\s*schematic\s*=} $line]} {
            set line "schematic = \"$schematic\""
        }
        lappend result $line
    }
    return "[join $result \n]\n"
}

# Write the edited cells and the configuration of one group into its folder
proc budget::prepare {name root} {
    set group [budget::group $name]
    set folder [file join build budget $name]
    set config [wrdata::slurp [file join $root signoff pace_bridge.toml] budget]
    lassign [budget::library $config] cells pattern files

    # join a cell's own files into one copy
    set texts {}
    set own {}
    foreach cell $cells {
        if {[dict exists $files $cell]} {
            set paths [dict get $files $cell]
        } else {
            set paths [list [string map [list "{cell}" $cell] $pattern]]
        }
        set parts {}
        foreach path $paths {
            lappend parts [wrdata::slurp [file join $root $path] budget]
        }
        set text [join $parts \n]
        dict set texts $cell $text
        lappend own {*}[budget::subcircuits $text]
    }
    foreach {subcircuit patterns} $group {
        if {$subcircuit ni $own} {
            error "budget: group $name names '$subcircuit', which no cell defines"
        }
    }

    file mkdir [file join $root $folder]
    set total_kept 0
    set total_switched 0
    dict for {cell text} $texts {
        lassign [budget::edit $text $group $own] edited kept switched
        budget::write_file [file join $root $folder $cell.spice] $edited
        incr total_kept $kept
        incr total_switched $switched
    }
    if {$total_kept == 0} {
        error "budget: group $name matches no device"
    }

    set schematic [file join $folder "{cell}.spice"]
    set title "error budget run, mismatch on $name only"
    budget::write_file [file join $root $folder $name.toml] [budget::configuration $config $schematic $title]
    puts "budget: $name keeps mismatch on $total_kept devices, $total_switched turned off"
    return [file join $folder $name.toml]
}

# Split one CSV line, with double-quoted fields
proc budget::csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $line $index]
        if {$quoted} {
            if {$char eq "\""} {
                if {[string index $line [expr {$index + 1}]] eq "\""} {
                    append field "\""
                    incr index
                } else {
                    set quoted 0
                }
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "budget: unterminated quote in '$line'"
    }
    lappend fields $field
    return $fields
}

# Mean and 3 sigma of a 3sigma row from its two bounds in spec/values.csv,
# or nothing when signoff wrote no such row
proc budget::bounds {path row where} {
    set text [wrdata::slurp $path budget]
    set values {}
    foreach line [lrange [split [string trim $text] \n] 1 end] {
        set fields [budget::csv_fields [string trimright $line \r]]
        if {[llength $fields] != 5} {
            error "budget: $path has a garbled line '$line'"
        }
        lassign $fields name place value unit netlist
        if {$name ne $row || ![string match $where $place]} continue
        if {![montecarlo::number $value]} {
            error "budget: $path gives '$value' for $row at $place"
        }
        if {$netlist ne "schematic"} {
            error "budget: $path gives $row from the $netlist, not the schematic"
        }
        lappend values $value
    }
    if {[llength $values] == 0} {
        return {}
    }
    if {[llength $values] != 2} {
        error "budget: $path holds [llength $values] bounds for $row at '$where', expected 2"
    }
    lassign $values first second
    list [expr {($first + $second) / 2.0}] [expr {abs($first - $second) / 2.0}]
}

# 3 sigma of a row and where it came from. signoff writes no row when every
# sample gives the same figure, so the samples' own figures are read then.
proc budget::spread {run row where bench point figure} {
    set bounds [budget::bounds [file join $run spec values.csv] $row $where]
    if {[llength $bounds] == 2} {
        return [list [lindex $bounds 1] ""]
    }
    set figures [montecarlo::figures $run $bench $figure]
    if {![dict exists $figures $point]} {
        error "budget: $run has neither a $row row nor $bench samples at $point"
    }
    set values [dict get $figures $point]
    if {[llength $values] < 2 || [llength [lsort -unique -real $values]] != 1} {
        error "budget: $run has no $row row at '$where', although its [llength $values] samples differ"
    }
    list 0.0 " (all [llength $values] samples equal)"
}

# One line for each group's run: CMRR 3 sigma at both common modes, offset 3 sigma
proc budget::report {names root} {
    set lines {}
    foreach name $names {
        budget::group $name
        set run [file join $root build budget $name run]
        lassign [budget::spread $run cmrr_tt "tt vcm=0.7, 3sigma of * samples" cmrr tt_vcm_0.7 cm_uvv] low low_note
        lassign [budget::spread $run cmrr_tt "tt vcm=1.3, 3sigma of * samples" cmrr tt_vcm_1.3 cm_uvv] high high_note
        lassign [budget::spread $run offset "tt, 3sigma of * samples" offset tt vos_mv] offset offset_note
        lappend lines [format "%-22s cmrr 3sigma %7.2f uV/V at vcm 0.7%s, %7.2f uV/V at vcm 1.3%s; offset 3sigma %6.3f mV%s" \
            $name $low $low_note $high $high_note $offset $offset_note]
    }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    set command [lindex $argv 0]
    set names [lrange $argv 1 end]
    if {[catch {
        switch -- $command {
            groups {
                puts [dict keys $budget::groups]
            }
            prepare {
                foreach name $names {
                    puts [budget::prepare $name $root]
                }
            }
            report {
                if {[llength $names] == 0} {
                    set names [dict keys $budget::groups]
                }
                puts "3 sigma from each run's spec/values.csv (schematic, tt, mismatch on one group)"
                foreach line [budget::report $names $root] {
                    puts $line
                }
            }
            default {
                error "usage: tclsh scripts/budget.tcl groups | prepare GROUP... | report \[GROUP...\]"
            }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
