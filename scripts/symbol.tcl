# Pin order of the xschem symbol against the top level's ports

namespace eval symbol {}

# Read a SPICE file as logical lines, continuation lines joined
proc symbol::lines {path} {
    if {![file readable $path]} {
        error "symbol: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Ports of one .subckt, in order
proc symbol::subckt_ports {path cell} {
    foreach line [symbol::lines $path] {
        set words [string tolower [regexp -all -inline {\S+} $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $cell]} {
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend ports $word
            }
            if {$ports eq ""} {
                error "symbol: .subckt $cell in $path has no ports"
            }
            return $ports
        }
    }
    error "symbol: no .subckt $cell in $path"
}

# Nets of one instance line and the cell it places
proc symbol::instance {path name} {
    foreach line [symbol::lines $path] {
        set words [string tolower [regexp -all -inline {\S+} $line]]
        if {[lindex $words 0] eq [string tolower $name]} {
            if {[llength $words] < 3} {
                error "symbol: instance $name in $path has no nets"
            }
            return [list [lrange $words 1 end-1] [lindex $words end]]
        }
    }
    error "symbol: no instance $name in $path"
}

# Netlist a schematic with xschem, the symbol folder on its library path.
# xschem's exit status in batch mode says nothing about the netlist (it is
# 10 after a good one here), so the netlist file itself is what counts.
proc symbol::netlist {schematic library outdir} {
    if {![file readable $schematic]} {
        error "symbol: cannot read $schematic"
    }
    set home [file join $outdir home]
    file mkdir [file join $home .xschem]
    set name [file rootname [file tail $schematic]].spice
    set netlist [file join $outdir $name]
    file delete $netlist
    set saved [array get ::env HOME]
    set ::env(HOME) $home
    catch {exec xschem -n -s -q -x --tcl {set undo_type memory} \
        --tcl "append XSCHEM_LIBRARY_PATH :[file normalize $library]" \
        -o $outdir -N $name $schematic 2>@1} output
    if {$saved eq ""} {
        unset ::env(HOME)
    } else {
        set ::env(HOME) [lindex $saved 1]
    }
    if {![file exists $netlist] || [file size $netlist] == 0} {
        error "symbol: xschem wrote no netlist of $schematic: $output"
    }
    return $netlist
}

# Compare the instance's nets with the cell's ports, in order
proc symbol::check {netlist instance circuit cell} {
    set ports [symbol::subckt_ports $circuit $cell]
    lassign [symbol::instance $netlist $instance] nets placed
    if {$placed ne [string tolower $cell]} {
        error "symbol: $instance places $placed, not $cell"
    }
    if {$nets ne $ports} {
        error "symbol: $instance has pins ($nets) where $cell has ports ($ports)"
    }
    return $ports
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    lassign $argv schematic library circuit cell
    set outdir [file join build symbol]
    file mkdir $outdir
    puts "symbol: netlisting $schematic"
    set netlist [symbol::netlist $schematic $library $outdir]
    puts "symbol: pins [symbol::check $netlist x1 $circuit $cell]"
}
