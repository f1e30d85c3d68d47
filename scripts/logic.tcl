# Logic benches in Icarus

namespace eval logic {
    variable rtl {logic/chop_ctrl.sv}
    variable synthesis logic/chop_ctrl.tcl

    # bench -> the count it prints
    variable benches {chop_ctrl_tb failures chop_ctrl_reset_tb unknowns}
}

# The one count that a bench prints as "name = N" on a line of its own
proc logic::count {text name bench} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp "^$name\\s*=(.*)\$" $line -> value]} {
            lappend values [string trim $value]
        }
    }
    if {[llength $values] == 0} {
        error "logic: $bench printed no '$name = N' line"
    }
    if {[llength $values] > 1} {
        error "logic: $bench printed [llength $values] '$name' lines"
    }
    set value [lindex $values 0]
    if {![string is digit -strict $value]} {
        error "logic: $bench gives '$value' for $name"
    }
    return [scan $value %d]
}

# Run one command with its output in a log, failing on a non-zero exit
proc logic::run {what log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        error "logic: $what failed ($message), see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    return $text
}

proc logic::kit_models {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "logic: PDK_ROOT is not set"
    }
    set folder $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
    set files [list $folder/sg13g2_udp.v $folder/sg13g2_stdcell.v]
    foreach file $files {
        if {![file readable $file]} {
            error "logic: cannot read the kit's cell model $file"
        }
    }
    return $files
}

# Refuse an Icarus before 13, which leaves the kit models' delayed timing-check
# nets undriven, so that every flop of the gate runs stays unknown
proc logic::check_icarus {text} {
    if {![regexp {Icarus Verilog version ([0-9]+)\.} $text -> major]} {
        error "logic: cannot read the Icarus version from '[lindex [split $text \n] 0]'"
    }
    if {$major < 13} {
        error "logic: the gate runs need Icarus 13 or later, found [lindex [split $text \n] 0]"
    }
}

proc logic::main {} {
    variable rtl
    variable synthesis
    variable benches

    # Work in signoff's run folder, or in a build folder by hand
    set work build/logic/bench
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set work $::env(SIGNOFF_DIR)
    }
    file mkdir $work

    # Check the simulator
    logic::check_icarus [logic::run "reading the Icarus version" $work/iverilog.version iverilog -V]

    # Synthesise into the run folder, so the gate run sees this copy's RTL
    puts "logic: synthesising $rtl into $work"
    set ::env(LOGIC_BUILD) $work
    if {![info exists ::env(TMPDIR)]} {
        set ::env(TMPDIR) /tmp
    }
    logic::run "synthesis" $work/yosys.log yosys -q -c $synthesis
    set views [list rtl $rtl gates [list $work/chop_ctrl.v {*}[logic::kit_models]]]

    # Run each bench on the RTL and on the kit's cells
    set totals {}
    foreach {bench name} $benches {
        dict set totals $name 0
        foreach {view sources} $views {
            set binary $work/${bench}_$view.vvp
            puts "logic: compiling $bench on the $view"
            logic::run "compiling $bench on the $view" $work/${bench}_$view.compile.log \
                iverilog -g2012 -o $binary logic/$bench.sv {*}$sources
            puts "logic: running $bench on the $view"
            set text [logic::run "running $bench on the $view" $work/${bench}_$view.log vvp -n $binary]
            set count [logic::count $text $name "$bench on the $view"]
            puts "logic: $bench on the $view, $count $name"
            dict incr totals $name $count
        }
    }

    dict for {name total} $totals {
        puts "$name = $total"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main} message]} {
        puts stderr $message
        exit 1
    }
}
