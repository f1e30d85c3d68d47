# xschem symbol pin order tests

source [file join $root scripts symbol.tcl]

set symbol_circuit [file join $root circuits pace_bridge.spice]
set symbol_schematic [file join $cases pace_bridge_one.sch]

# Copy the symbol with two pin lines exchanged
proc swapped_symbol {dir first second} {
    set channel [open [file join $::root xschem pace_bridge.sym] r]
    set text [read $channel]
    close $channel
    set lines [split $text \n]
    set a [lsearch -glob $lines "B 5 * \{name=$first *"]
    set b [lsearch -glob $lines "B 5 * \{name=$second *"]
    set line [lindex $lines $a]
    lset lines $a [lindex $lines $b]
    lset lines $b $line
    set channel [open [file join $dir pace_bridge.sym] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

test symbol-1 {the symbol's pins follow the top level's ports} -body {
    set dir [makeDirectory symbol1]
    set netlist [symbol::netlist $symbol_schematic [file join $root xschem] $dir]
    symbol::check $netlist x1 $symbol_circuit pace_bridge
} -result {vdd vss inp inn ref en out}

test symbol-2 {exchanged input pins are caught} -body {
    set dir [makeDirectory symbol2]
    swapped_symbol $dir inp inn
    set netlist [symbol::netlist $symbol_schematic $dir $dir]
    symbol::check $netlist x1 $symbol_circuit pace_bridge
} -returnCodes error -match glob -result {*x1 has pins (vdd vss inn inp ref en out)*}

test symbol-3 {exchanged supply pins are caught} -body {
    set dir [makeDirectory symbol3]
    swapped_symbol $dir vss vdd
    set netlist [symbol::netlist $symbol_schematic $dir $dir]
    symbol::check $netlist x1 $symbol_circuit pace_bridge
} -returnCodes error -match glob -result {*x1 has pins (vss vdd inp inn ref en out)*}

test symbol-4 {continuation lines and parameters} -body {
    set dir [makeDirectory symbol4]
    set path [file join $dir cell.spice]
    set channel [open $path w]
    puts $channel "* title\n.SUBCKT amp a b\n+ c d w=1\n.ends"
    close $channel
    symbol::subckt_ports $path amp
} -result {a b c d}

test symbol-5 {a file without the cell fails} -body {
    set dir [makeDirectory symbol5]
    set path [file join $dir cell.spice]
    set channel [open $path w]
    puts $channel "* title\n.subckt other a b\n.ends"
    close $channel
    symbol::subckt_ports $path amp
} -returnCodes error -match glob -result {symbol: no .subckt amp in *symbol5/cell.spice}

test symbol-6 {a netlist without the instance fails} -body {
    set dir [makeDirectory symbol6]
    set path [file join $dir one.spice]
    set channel [open $path w]
    puts $channel "x2 vdd vss inp inn ref en out pace_bridge\n.end"
    close $channel
    symbol::check $path x1 $symbol_circuit pace_bridge
} -returnCodes error -match glob -result {symbol: no instance x1 in *symbol6/one.spice}

test symbol-7 {a missing schematic fails} -body {
    set dir [makeDirectory symbol7]
    symbol::netlist [file join $dir none.sch] [file join $root xschem] $dir
} -returnCodes error -match glob -result {symbol: cannot read *none.sch}
