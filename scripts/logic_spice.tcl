# SPICE subcircuit of the synthesised logic

# Take the netlist, the output and the kit SPICE from the command line, if given
lassign $argv netlist output kit_spice
if {$netlist eq ""} {
    set netlist build/logic/chop_ctrl.v
}
if {$output eq ""} {
    set output build/logic/chop_ctrl.spice
}
if {$kit_spice eq "" && [info exists ::env(PDK_ROOT)]} {
    set kit_spice $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
}

proc fail {message} {
    global output
    puts stderr "logic_spice: ERROR: $message"
    file delete -force $output $output.tmp
    exit 1
}

proc read_text {path what} {
    if {$path eq "" || ![file readable $path]} {
        fail "cannot read the $what '$path'"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Read the port order of every kit cell
proc read_kit {path} {
    set ports {}
    set lines [split [read_text $path "kit SPICE"] \n]
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {![regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> name rest]} {
            continue
        }
        while {[regexp {^\s*\+(.*)$} [lindex $lines [expr {$i + 1}]] -> more]} {
            append rest " " $more
            incr i
        }
        set names {}
        foreach word $rest {
            if {[string first = $word] >= 0} {
                break
            }
            lappend names $word
        }
        dict set ports $name $names
    }
    if {[dict size $ports] == 0} {
        fail "no .subckt in the kit SPICE '$path'"
    }
    return $ports
}

# Blank out comments, keeping line breaks for the line numbers
proc strip_comments {text} {
    set result ""
    set position 0
    foreach range [regexp -all -indices -inline {/\*(?:[^*]|\*+[^*/])*\*+/|//[^\n]*} $text] {
        lassign $range first last
        append result [string range $text $position [expr {$first - 1}]]
        append result [regsub -all {[^\n]} [string range $text $first $last] " "]
        set position [expr {$last + 1}]
    }
    append result [string range $text $position end]
    return $result
}

# Turn a Verilog net into a SPICE node name
proc node_of {expression line} {
    global declared alias
    set expression [string trim $expression]
    if {[regexp {^[0-9]*'[bh]([01])$} $expression -> bit]} {
        return [expr {$bit ? "dvdd" : "vss"}]
    }
    if {[regexp {^\\(\S+)$} $expression -> name]} {
        set index ""
    } elseif {![regexp {^([A-Za-z_][A-Za-z0-9_$]*)\s*(?:\[\s*([0-9]+)\s*\])?$} $expression -> name index]} {
        fail "line $line: cannot read the net '$expression'"
    }
    if {![dict exists $declared $name]} {
        fail "line $line: net '$name' is not declared"
    }
    lassign [dict get $declared $name] msb lsb
    if {$index eq "" && $msb ne ""} {
        fail "line $line: bus '$name' is connected whole"
    }
    if {$index ne "" && ($msb eq "" || $index > max($msb, $lsb) || $index < min($msb, $lsb))} {
        fail "line $line: '$expression' is outside its declaration"
    }
    set node [regsub -all {[^A-Za-z0-9_]} $name _]
    if {$index ne ""} {
        append node _$index
    }
    while {[dict exists $alias $node]} {
        set node [dict get $alias $node]
    }
    return $node
}

if {[llength $argv] > 3} {
    fail "usage: tclsh scripts/logic_spice.tcl ?NETLIST? ?OUTPUT? ?KIT_SPICE?"
}
set kit [read_kit $kit_spice]
puts "logic_spice: [dict size $kit] kit cells in $kit_spice"

# Split the netlist into statements with their first line
set text [strip_comments [read_text $netlist "netlist"]]
set statements {}
set position 0
foreach range [regexp -all -indices -inline {;|\mendmodule\M} $text] {
    lassign $range first last
    set body [string range $text $position [expr {$first - 1}]]
    set lead [string length $body]
    set body [string trimleft $body]
    set lead [expr {$lead - [string length $body]}]
    set line [expr {1 + [regexp -all \n [string range $text 0 [expr {$position + $lead - 1}]]]}]
    if {[string range $text $first $last] eq "endmodule"} {
        if {[string trim $body] ne ""} {
            fail "line $line: cannot read '[string trim $body]'"
        }
        lappend statements $line endmodule
    } else {
        lappend statements $line [string trim $body]
    }
    set position [expr {$last + 1}]
}
if {[string trim [string range $text $position end]] ne ""} {
    fail "text after the last statement: '[string trim [string range $text $position end]]'"
}

# Read the module, its nets and its cells
set module ""
set ended 0
set ports {}
set declared {}
set owners {}
set alias {}
set cells {}
foreach {line statement} $statements {
    set statement [regsub -all {\s+} $statement " "]
    if {$ended} {
        fail "line $line: a second module or text after endmodule"
    }
    if {$statement eq "endmodule"} {
        if {$module eq ""} {
            fail "line $line: endmodule before module"
        }
        set ended 1
    } elseif {[regexp {^module (\S+) ?\((.*)\)$} $statement -> module port_list]} {
        foreach port [split $port_list ,] {
            set port [string trim $port]
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $port]} {
                fail "line $line: cannot read the port '$port'"
            }
            lappend ports $port
        }
    } elseif {$module eq ""} {
        fail "line $line: '$statement' before module"
    } elseif {[regexp {^(input|output|inout|wire) ?(?:\[ ?([0-9]+) ?: ?([0-9]+) ?\])? ?(.+)$} $statement -> kind msb lsb names]} {
        foreach name [split $names ,] {
            set name [string trim $name]
            if {![regexp {^(?:[A-Za-z_][A-Za-z0-9_$]*|\\\S+)$} $name]} {
                fail "line $line: cannot read the net '$name'"
            }
            regsub {^\\} $name {} name
            if {[dict exists $declared $name] && [dict get $declared $name] ne [list $msb $lsb]} {
                fail "line $line: net '$name' is declared twice with different widths"
            }
            dict set declared $name [list $msb $lsb]
            set node [regsub -all {[^A-Za-z0-9_]} $name _]
            set bits [list $node]
            if {$msb ne ""} {
                set bits {}
                for {set bit [expr {min($msb, $lsb)}]} {$bit <= max($msb, $lsb)} {incr bit} {
                    lappend bits ${node}_$bit
                }
            }
            foreach bit $bits {
                if {$bit in {dvdd vss} || ([dict exists $owners $bit] && [dict get $owners $bit] ne $name)} {
                    fail "line $line: net '$name' would share the node $bit"
                }
                dict set owners $bit $name
            }
        }
    } elseif {[regexp {^assign (.+) = (.+)$} $statement -> left right]} {
        set left_node [node_of $left $line]
        set right_node [node_of $right $line]
        if {[lsearch -exact $ports $left_node] >= 0 && [lsearch -exact $ports $right_node] >= 0} {
            fail "line $line: ports $left_node and $right_node are joined with no cell between them"
        }
        if {[lsearch -exact $ports $right_node] >= 0 || $right_node in {dvdd vss}} {
            dict set alias $left_node $right_node
        } else {
            dict set alias $right_node $left_node
        }
    } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_]*) (\S+) ?\((.*)\)$} $statement -> cell instance connections]} {
        if {![dict exists $kit $cell]} {
            fail "line $line: cell '$cell' is not in the kit SPICE"
        }
        set pins {}
        set rest [string trim $connections]
        while {$rest ne ""} {
            if {![regexp {^\.([A-Za-z_][A-Za-z0-9_]*) ?\(([^()]*)\) ?(,?) ?(.*)$} $rest -> pin net comma rest]} {
                fail "line $line: cannot read the connections of '$instance' at '$rest'"
            }
            if {$comma eq "" && $rest ne ""} {
                fail "line $line: missing comma in the connections of '$instance'"
            }
            if {[dict exists $pins $pin]} {
                fail "line $line: pin $pin of '$instance' is connected twice"
            }
            dict set pins $pin [list [string trim $net] $line]
        }
        lappend cells $cell $instance $pins $line
    } else {
        fail "line $line: cannot read '$statement'"
    }
}
if {!$ended} {
    fail "no endmodule in $netlist"
}
foreach port $ports {
    if {![dict exists $declared $port]} {
        fail "port '$port' has no direction"
    }
}

# Write one X line for each cell, in the kit's port order
set body {}
set names {}
foreach {cell instance pins line} $cells {
    set nodes {}
    set kit_ports [dict get $kit $cell]
    foreach port $kit_ports {
        switch -- $port {
            VDD { lappend nodes dvdd }
            VSS { lappend nodes vss }
            default {
                if {![dict exists $pins $port]} {
                    fail "line $line: port $port of $cell '$instance' is unconnected"
                }
                lassign [dict get $pins $port] net
                if {$net eq ""} {
                    fail "line $line: port $port of $cell '$instance' is unconnected"
                }
                lappend nodes [node_of $net $line]
            }
        }
    }
    foreach pin [dict keys $pins] {
        if {$pin ni $kit_ports || $pin in {VDD VSS}} {
            fail "line $line: pin $pin of '$instance' is not a signal port of $cell in the kit SPICE"
        }
    }
    set name X[regsub -all {[^A-Za-z0-9_]} [string trimleft $instance \\] _]
    if {$name in $names} {
        fail "line $line: instance name $name is used twice"
    }
    lappend names $name
    lappend body "$name [join $nodes] $cell"
}
if {[llength $body] == 0} {
    fail "no cells in $netlist"
}

# Write the subcircuit, replacing the old one only when complete
set channel [open $output.tmp w]
puts $channel "* $module, generated by scripts/logic_spice.tcl from $netlist; do not edit"
puts $channel "* cells in the kit's port order, VDD on dvdd and VSS on vss"
puts $channel ".subckt $module dvdd vss [join $ports]"
puts $channel [join $body \n]
puts $channel ".ends $module"
close $channel
file rename -force $output.tmp $output
puts "logic_spice: [llength $body] cells of $module written to $output"
