# Synthetic block records for the model tests

# Write the four in-place records of benches/model_blocks.sp into dir. Each amplifier is an
# exact two-pole gain with the given own common-mode error (complex, per volt), so the
# extraction must return these values. The record's R2/R1 at 50 Hz is left in
# ::model_records_r21. With reverse 1 the DC sweep runs from its top down.
proc model_records {dir args} {
    array set p {
        a0 5000.0 fp1 20.0 fp2 1e6 cm_a {30e-6 0.0} cm_b {-20e-6 0.0} cm_d {5e-6 0.0}
        a0_d 2e5 fp1_d 3.0 fp2_d 5e5 r21 {10.0 0.0} r43 {10.0 0.0} swing {0.01 3.25}
        out_a 1.0 out_b 0.99 vos_a 0.0 cm2_a 0.0 cm2_d 0.0 rf 4.5 rf_b 4.5 reverse 0
    }
    array set p $args
    set gain_a [model::two_pole_gain $p(a0) $p(fp1) $p(fp2) 50.0]
    set gain_d [model::two_pole_gain $p(a0_d) $p(fp1_d) $p(fp2_d) 50.0]

    set np 0.9

    # common mode: out follows, error set by cm_X
    set row [list 50]
    foreach cm [list $p(cm_a) $p(cm_b)] {
        set minus [cx::sub {1.0 0.0} [cx::sub [cx::div {1.0 0.0} $gain_a] $cm]]
        lappend row 1.0 0.0 {*}$minus 1.0 0.0
    }
    set tap_p [cx::div $p(r43) [cx::add {1.0 0.0} $p(r43)]]
    set out_d {1e-4 0.0}
    set error_d [cx::mul $p(cm_d) $tap_p]
    set tap_n [cx::sub $tap_p [cx::sub [cx::div $out_d $gain_d] $error_d]]
    set r21 [cx::div [cx::sub $tap_n $out_d] [cx::sub {1.0 0.0} $tap_n]]
    lappend row {*}$tap_p {*}$tap_n {*}$out_d
    write_table [file join $dir blocks_cm.dat] [model_names complex] [list $row]
    set ::model_records_r21 $r21

    # differential at 50 Hz and swept; amplifier B's output is the difference
    # stage's inn input, which the tap shares fix
    set rows {}
    set frequencies {}
    for {set exponent 0} {$exponent <= 73} {incr exponent} {
        lappend frequencies [expr {5.0 * pow(10.0, $exponent / 10.0)}]
    }
    foreach f $frequencies {
        set ga [model::two_pole_gain $p(a0) $p(fp1) $p(fp2) $f]
        set gd [model::two_pole_gain $p(a0_d) $p(fp1_d) $p(fp2_d) $f]
        set tap [cx::sub {0.4 0.0} [cx::div {4.0 0.0} $gd]]
        set share [cx::div [cx::sub $tap_n $out_d] [cx::sub {1.0 0.0} $out_d]]
        set input [cx::div [cx::sub $tap [cx::mul [cx::sub {1.0 0.0} $share] {4.0 0.0}]] $share]
        set row [list $f 0.5 0.0 {*}[cx::sub {0.5 0.0} [cx::div {5.0 0.0} $ga]] 5.0 0.0]
        lappend row -0.5 0.0 {*}[cx::sub {-0.5 0.0} [cx::div $input $ga]] {*}$input
        lappend row 0.4 0.0 {*}$tap 4.0 0.0
        lappend rows $row
    }
    write_table [file join $dir blocks_dm_sweep.dat] [model_names complex] $rows

    # DC sweep of vdp, half the differential input, out to +-20 mV: straight lines,
    # so no nonlinearity, the network at Rf/Rg = rf, and out clipped at the swing
    lassign [lsort -real $p(swing)] vol voh
    set rows {}
    for {set i -20} {$i <= 20} {incr i} {
        set vdp [expr {$i * 1e-3}]
        set vd [expr {2 * $vdp}]
        set na [expr {1.0 + $vd / 2}]
        set nb [expr {1.0 - $vd / 2}]
        set oa [expr {$na + $p(rf) * ($na - $nb) + $p(out_a) - 1.0}]
        set ob [expr {$nb - $p(rf_b) * ($na - $nb) + $p(out_b) - 1.0}]
        set od [expr {min($voh, max($vol, 1.5 + 100 * $vd))}]
        set tap [expr {$np - $od / $p(a0_d)}]
        lappend rows [list $vdp 21e-6 [expr {$na + $oa / $p(a0) - $p(vos_a)}] $na $oa [expr {$nb + $ob / $p(a0)}] $nb $ob \
            $np $tap $od]
    }
    if {$p(reverse)} {
        set rows [lreverse $rows]
    }
    write_table [file join $dir blocks_dc.dat] [concat v-sweep idd [model_names]] $rows

    # common mode at DC, with curvature only
    set rows {}
    foreach level {0.7 1.0 1.3} {
        set shift [expr {$level - 1.0}]
        set minus_a [expr {$level - ($p(out_a) / $p(a0) - $p(cm2_a) * $shift * $shift)}]
        set minus_b [expr {$level - $p(out_b) / $p(a0)}]
        set tap [expr {0.9 + $shift}]
        set tap_n [expr {$tap - (1.5 / $p(a0_d) - $p(cm2_d) * $shift * $shift)}]
        lappend rows [list $level $level $minus_a $p(out_a) $level $minus_b $p(out_b) $tap $tap_n 1.5]
    }
    write_table [file join $dir blocks_vcm.dat] [concat v-sweep [model_names]] $rows
}

# Vector names of the in-place records, each twice for a complex record
proc model_names {{kind real}} {
    set names {}
    foreach name {pa na outa pb nb outb np nn out} {
        lappend names [model::net $name]
        if {$kind eq "complex"} {
            lappend names [model::net $name]
        }
    }
    if {$kind eq "complex"} {
        set names [linsert $names 0 frequency]
    }
    return $names
}

# Write a wrdata-style file
proc write_table {path names rows} {
    set channel [open $path w]
    puts $channel [join $names " "]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}
