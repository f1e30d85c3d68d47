# Synthetic Tian probe records for the phase-margin tests

# Probe quantities that give the loop gain T exactly: Tv = Ti = 2T + 1
proc probe_row {frequency gain} {
    set t [cx::add [cx::mul {2.0 0.0} $gain] {1.0 0.0}]
    set va [cx::mul {-1.0 0.0} $t]
    set ip [cx::div $t [cx::add $t {1.0 0.0}]]
    list $frequency {*}$va 1.0 0.0 {*}$ip -1.0 0.0
}

# Two-pole loop gain a0 / ((1 + jf/f1)(1 + jf/f2))
proc two_pole {a0 f1 f2 f} {
    cx::div [list $a0 0.0] [cx::mul [list 1.0 [expr {$f / $f1}]] [list 1.0 [expr {$f / $f2}]]]
}

# Analytic margin of the same loop
proc two_pole_margin {a0 f1 f2} {
    set low 1.0
    set high 1e12
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[cx::abs [two_pole $a0 $f1 $f2 $middle]] > 1.0} { set low $middle } else { set high $middle }
    }
    expr {180.0 - (atan($low / $f1) + atan($low / $f2)) * 180.0 / acos(-1.0)}
}

# Compare regexp matches {line value ...} with expected margins within 0.2 deg
proc close_to {matches expected} {
    set result {}
    foreach {line value} $matches margin $expected {
        lappend result [expr {$value ne "" && abs($value - $margin) < 0.2}]
    }
    return $result
}

# Loop file from two-pole parameters: probes a and b alike (cm), in
# antiphase (dm), or probe d alone (diff)
proc loop_file {loop a0 f1 f2} {
    set probes [expr {$loop eq "diff" ? {d} : {a b}}]
    set header frequency
    foreach probe $probes {
        foreach name {va vb ip ve} {
            append header " ${name}_$probe ${name}_$probe"
        }
    }
    set rows {}
    for {set index 0} {$index <= 160} {incr index} {
        set f [expr {10.0 ** ($index / 20.0)}]
        set quantities [lrange [probe_row $f [two_pole $a0 $f1 $f2 $f]] 1 end]
        set row [list $f {*}$quantities]
        if {$loop eq "cm"} {
            lappend row {*}$quantities
        } elseif {$loop eq "dm"} {
            foreach value $quantities {
                lappend row [expr {-$value}]
            }
        }
        lappend rows $row
    }
    table $header $rows
}
