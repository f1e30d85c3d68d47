# Synthetic noise sweeps for the chopped noise tests

# Pairs and mirror stacks of the three chopped op-amps, as ngspice names them
proc noise_chop_devices {} {
    set names {}
    foreach amplifier {xfront.xa xfront.xb} {
        foreach instance {xm1 xm2} {
            lappend names n.$amplifier.$instance.nsg13_hv_pmos
        }
        foreach instance {xm3a xm3b xm3c xm4a xm4b xm4c} {
            lappend names n.$amplifier.$instance.nsg13_hv_nmos
        }
    }
    foreach instance {xm1 xm2} {
        lappend names n.xdiff.xamp.$instance.nsg13_hv_pmos
    }
    foreach instance {xm3a xm3b xm4a xm4b} {
        lappend names n.xdiff.xamp.$instance.nsg13_hv_nmos
    }
    return $names
}

# Sweep points from 0.1 Hz to 100 kHz, 5 a decade, as the bench runs
proc noise_chop_grid {} {
    set grid {}
    for {set index 0} {$index <= 30} {incr index} {
        lappend grid [expr {0.1 * pow(10.0, $index / 5.0)}]
    }
    return $grid
}

# Vectors of one sweep: each chopped device white a plus flicker b/f, each
# other device white c plus flicker d/f, all in V^2/Hz at the output, and a
# flat gain. A chopped device lists its flicker and white parts as the kit's
# PSP devices do, the flicker under one name twice.
proc noise_chop_vectors {chopped others gain} {
    set frequency [noise_chop_grid]
    set vectors [list frequency $frequency]
    set sum [lrepeat [llength $frequency] 0.0]
    foreach {device a b} $chopped {
        set power [lmap f $frequency {expr {$a + $b / $f}}]
        lappend vectors onoise_$device [lmap p $power {expr {sqrt($p)}}]
        lappend vectors onoise_${device}_flicker [lrepeat [llength $frequency] 0.0]
        lappend vectors onoise_${device}_flicker [lmap f $frequency {expr {sqrt($b / $f)}}]
        lappend vectors onoise_${device}_idid [lrepeat [llength $frequency] [expr {sqrt($a)}]]
        set sum [lmap s $sum p $power {expr {$s + $p}}]
    }
    foreach {device c d} $others {
        set power [lmap f $frequency {expr {$c + $d / $f}}]
        lappend vectors onoise_$device [lmap p $power {expr {sqrt($p)}}]
        set sum [lmap s $sum p $power {expr {$s + $p}}]
    }
    set output [lmap s $sum {expr {sqrt($s)}}]
    lappend vectors onoise_spectrum $output inoise_spectrum [lmap o $output {expr {$o / $gain}}]
    return $vectors
}

# Chopped devices alike: a and b each
proc noise_chop_alike {a b} {
    set chopped {}
    foreach device [noise_chop_devices] {
        lappend chopped $device $a $b
    }
    return $chopped
}

# ASCII rawfile text of a sweep, as ngspice's write gives it
proc noise_chop_raw {vectors} {
    set names {}
    set columns {}
    foreach {name values} $vectors {
        lappend names $name
        lappend columns $values
    }
    set points [llength [lindex $columns 0]]
    set text "Title: * synthetic\nDate: none\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
    append text "No. Variables: [llength $names]\nNo. Points: $points\nVariables:\n"
    set index 0
    foreach name $names {
        set type [expr {$name eq "frequency" ? "frequency grid=3" : "voltage-density"}]
        append text "\t$index\t$name\t$type\n"
        incr index
    }
    append text "Values:\n"
    for {set point 0} {$point < $points} {incr point} {
        append text " $point"
        foreach values $columns {
            append text "\t[format %.15e [lindex $values $point]]\n"
        }
    }
    return $text
}

# Run folder of the two phases
proc noise_chop_run {p1 p2 {params "phases 2\nidd_p1 22e-6\ndrive_p1 3.3\nidd_p2 22e-6\ndrive_p2 -3.3\n"}} {
    make_run [list noise_chop.par $params noise_p1.raw [noise_chop_raw $p1] noise_p2.raw [noise_chop_raw $p2]]
}
