# Area estimate of the blocks that are not drawn

namespace eval area {
    # Device kind of each model. cparasitic is an estimated wire load, so it has no area.
    variable kinds {
        sg13_hv_pmos mos sg13_hv_nmos mos rppd resistor cap_cmim capacitor cparasitic none
    }

    # Drawn area over device area for each kind, from the drawn diff_stage.
    # Its resistor column (49.4 by 785.4 um) holds 16,980 um2 of rppd, so 2.3.
    # The amplifier beside it (108.4 by 168.8 um) holds 1,680 um2 of MOS and
    # 2,157 um2 of cap_cmim, and is shared out in proportion to the MOS rows
    # (100.8 by 91.7 um) and the capacitor row (84.4 by 52.3 um), so 7.4 and 2.7.
    # The factors give occupied area. The rest of the 159.4 by 785.4 um box is
    # left empty beside the tall column and is not carried over to other blocks.
    variable factors {mos 7.4 resistor 2.3 capacitor 2.7}

    # drawn box of diff_stage, signoff's diff_stage.area_um2
    variable drawn_um2 125200

    # blocks of the amplifier, each with its count
    variable blocks {bias_ref 1 opamp_in 2 gain_net 1}

    variable scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
}

# SPICE number with an optional scale suffix, in SI units
proc area::number {text where} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} \
            $text -> mantissa suffix]} {
        error "area: '$text' is not a number $where"
    }
    variable scales
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    expr {$mantissa * $scale}
}

# Netlist lines without comments, continuation lines joined, each as {line_number text}
proc area::lines {text} {
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set cut [string first ";" $line]
        if {$cut >= 0} {
            set line [string range $line 0 [expr {$cut - 1}]]
        }
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $result] == 0} {
                error "area: line $number continues nothing"
            }
            lset result end 1 "[lindex $result end 1] [string range $line 1 end]"
            continue
        }
        lappend result [list $number $line]
    }
    return $result
}

# Subcircuits of a netlist, as a dict of name -> list of {line model parameters}
proc area::parse {text path} {
    set circuits [dict create]
    set current ""
    foreach entry [area::lines $text] {
        lassign $entry number line
        set where "at $path line $number"
        set words [split [regsub -all {\s*=\s*} $line =] " \t"]
        set words [lsearch -all -inline -not -exact $words ""]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {$current ne ""} {
                error "area: .subckt inside $current $where"
            }
            set current [string tolower [lindex $words 1]]
            if {$current eq ""} {
                error "area: .subckt without a name $where"
            }
            dict set circuits $current {}
            continue
        }
        if {$head eq ".ends"} {
            if {$current eq ""} {
                error "area: .ends without .subckt $where"
            }
            set current ""
            continue
        }
        if {$head in {.include .inc .lib}} {
            error "area: $head is not followed, so its devices would be missed $where"
        }
        if {[string index $head 0] eq "."} {
            continue
        }
        if {[string index $head 0] ne "x"} {
            error "area: '[lindex $words 0]' is no subcircuit instance $where"
        }
        if {$current eq ""} {
            error "area: [lindex $words 0] lies outside a subcircuit $where"
        }

        # split nodes and model from parameters
        set positional {}
        set parameters [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            } else {
                lappend positional $word
            }
        }
        if {[llength $positional] < 2} {
            error "area: [lindex $words 0] has no model $where"
        }
        dict lappend circuits $current [list $where [string tolower [lindex $positional end]] $parameters]
    }
    if {$current ne ""} {
        error "area: .subckt $current in $path has no .ends"
    }
    return $circuits
}

# Read and parse a netlist file
proc area::read_netlist {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "area: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    area::parse $text $path
}

# Width times length of one device in um2, times m
proc area::device_um2 {parameters where} {
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "area: no $key $where"
        }
    }
    set width [area::number [dict get $parameters w] $where]
    set length [area::number [dict get $parameters l] $where]
    set count 1.0
    if {[dict exists $parameters m]} {
        set count [area::number [dict get $parameters m] $where]
    }
    if {$width <= 0.0 || $length <= 0.0 || $count <= 0.0} {
        error "area: w, l and m must be positive $where"
    }
    expr {$width * $length * $count * 1e12}
}

# Device area of a subcircuit by kind, in um2, through its own subcircuits
proc area::sums {circuits cell {trail {}}} {
    variable kinds
    if {![dict exists $circuits $cell]} {
        error "area: no subcircuit $cell"
    }
    if {$cell in $trail} {
        error "area: $cell contains itself"
    }
    set result [dict create mos 0.0 resistor 0.0 capacitor 0.0]
    foreach device [dict get $circuits $cell] {
        lassign $device where model parameters
        if {[dict exists $circuits $model]} {
            dict for {kind value} [area::sums $circuits $model [concat $trail $cell]] {
                dict set result $kind [expr {[dict get $result $kind] + $value}]
            }
            continue
        }
        if {![dict exists $kinds $model]} {
            error "area: unknown model $model $where"
        }
        set kind [dict get $kinds $model]
        if {$kind eq "none"} {
            continue
        }
        dict set result $kind [expr {[dict get $result $kind] + [area::device_um2 $parameters $where]}]
    }
    return $result
}

proc area::total {sums} {
    expr {[dict get $sums mos] + [dict get $sums resistor] + [dict get $sums capacitor]}
}

# Drawn area estimate from device areas by kind
proc area::estimate {sums} {
    variable factors
    set result 0.0
    dict for {kind value} $sums {
        set result [expr {$result + [dict get $factors $kind] * $value}]
    }
    return $result
}

# Table of the blocks that are not drawn, and the amplifier total
proc area::report {folder} {
    variable blocks
    variable drawn_um2
    variable factors
    set lines {}
    set circuits [dict create]
    foreach cell [concat [dict keys $blocks] diff_stage] {
        set circuits [dict merge $circuits [area::read_netlist [file join $folder $cell.spice]]]
    }

    # check the factors on the drawn block
    set sums [area::sums $circuits diff_stage]
    lappend lines [format "diff_stage check: %.0f um2 of devices, %.0f um2 from the factors, %.0f um2 drawn" \
        [area::total $sums] [area::estimate $sums] $drawn_um2]
    lappend lines [format "layout factors: MOS %.1f, rppd %.1f, cap_cmim %.1f" \
        [dict get $factors mos] [dict get $factors resistor] [dict get $factors capacitor]]
    lappend lines ""

    lappend lines "| Block | Count | Device area (um2) | Estimated area (um2) |"
    lappend lines "|---|---|---|---|"
    set devices 0.0
    set estimated 0.0
    dict for {cell count} $blocks {
        set sums [area::sums $circuits $cell]
        set device [expr {$count * [area::total $sums]}]
        set estimate [expr {$count * [area::estimate $sums]}]
        lappend lines [format "| %s | %d | %.0f | %.0f |" $cell $count $device $estimate]
        set devices [expr {$devices + $device}]
        set estimated [expr {$estimated + $estimate}]
    }
    lappend lines [format "| blocks not drawn, estimate | | %.0f | %.0f |" $devices $estimated]
    lappend lines [format "| diff_stage, drawn | 1 | %.0f | %.0f |" [area::total [area::sums $circuits diff_stage]] $drawn_um2]
    lappend lines [format "| pace_bridge, estimate | | | %.0f |" [expr {$estimated + $drawn_um2}]]
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [file join [file dirname [info script]] .. circuits]
    if {[llength $argv] == 1} {
        set folder [lindex $argv 0]
    } elseif {[llength $argv] > 1} {
        puts stderr "usage: tclsh scripts/area.tcl ?CIRCUITS_FOLDER?"
        exit 1
    }
    puts "device areas from [file normalize $folder], estimated drawn areas from the layout factors"
    if {[catch {area::report $folder} lines]} {
        puts stderr $lines
        exit 1
    }
    foreach line $lines {
        puts $line
    }
}
