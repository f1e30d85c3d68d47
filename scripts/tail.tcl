# Tail comparison figures

source [file join [file dirname [info script]] montecarlo.tcl]
source [file join [file dirname [info script]] wrdata.tcl]
source [file join [file dirname [info script]] cmrr.tcl]

namespace eval tail {
    variable tails {boost plain}
    variable corners {tt ss_cold ff_hot}

    # A dead bias leaves the amplifier far below its 4.9 to 9.6 uA
    variable idd_floor 1e-6
}

# Ratio in uV/V, signed by its real part
proc tail::signed_uvv {value drive} {
    if {[cx::abs $drive] == 0.0} {
        error "tail: the common-mode drive is zero"
    }
    cmrr::signed_uvv $drive $value
}

# Resistance into the cascode drain, from the swing at x and the gds of XM5
proc tail::rtail_gohm {cs x gds} {
    if {$gds <= 0.0 || [cx::abs $x] == 0.0} {
        error "tail: no tail current swing (gds $gds, x [cx::abs $x])"
    }
    expr {[cx::abs $cs] / ($gds * [cx::abs $x]) / 1e9}
}

proc tail::parameter {params name} {
    if {![dict exists $params $name]} {
        error "tail: no $name in the parameter file"
    }
    return [dict get $params $name]
}

# The one 50 Hz point of a complex vector
proc tail::point {data name} {
    set values [wrdata::vector $data $name]
    if {[llength $values] != 1 || [llength [lindex $values 0]] != 2} {
        error "tail: expected one complex point of $name at 50 Hz"
    }
    return [lindex $values 0]
}

# Figures of one run folder, as a list of name and value
proc tail::measure {dir} {
    variable tails
    variable idd_floor
    set params [wrdata::params [file join $dir tail.par]]
    set data [wrdata::load [file join $dir tail.dat]]
    set drive [tail::point $data drive]

    set result {}
    foreach tail $tails {
        set idd [tail::parameter $params idd_$tail]
        if {$idd < $idd_floor} {
            error "tail: the amplifier draws [format %.3g $idd] A with the $tail tail, so its bias is dead"
        }
        set x [tail::point $data x_$tail]
        set cs [tail::point $data cs_$tail]
        set signed($tail) [tail::signed_uvv [tail::point $data error_$tail] $drive]
        lappend result \
            ${tail}_idd_ua [expr {$idd * 1e6}] \
            ${tail}_vsd [tail::parameter $params vsd_$tail] \
            ${tail}_cm_uvv $signed($tail) \
            ${tail}_x_uvv [expr {1e6 * [cx::abs $x] / [cx::abs $drive]}] \
            ${tail}_rtail_gohm [tail::rtail_gohm $cs $x [tail::parameter $params gds_$tail]]
    }
    lappend result plain_gate_v [tail::parameter $params gate]
    lappend result delta_cm_uvv [expr {$signed(plain) - $signed(boost)}]
    return $result
}

# One figure from every run folder of the bench, as a dict of folder name -> value
proc tail::collect {dir name} {
    set folder [file join $dir spec opamp_in_tail]
    set runs [lsort -dictionary [glob -nocomplain -directory $folder -type d *]]
    if {[llength $runs] == 0} {
        error "tail: no runs in $folder"
    }
    set result [dict create]
    foreach run $runs {
        set path [file join $run post.log]
        set text [wrdata::slurp $path tail]
        if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value]} {
            error "tail: $path has no $name"
        }
        if {![montecarlo::number $value]} {
            error "tail: $path gives '$value' for $name"
        }
        dict set result [file tail $run] $value
    }
    return $result
}

# Corner and common mode of a run point
proc tail::cells {point} {
    lassign [split [montecarlo::point_name $point] " "] corner at
    list $corner [string map {vcm= ""} $at]
}

# Order of run points: locked corners first, then by common mode
proc tail::compare {left right} {
    variable corners
    lassign [tail::cells $left] left_corner left_at
    lassign [tail::cells $right] right_corner right_at
    set left_rank [lsearch -exact $corners $left_corner]
    set right_rank [lsearch -exact $corners $right_corner]
    if {$left_rank < 0} {set left_rank [llength $corners]}
    if {$right_rank < 0} {set right_rank [llength $corners]}
    if {$left_rank != $right_rank} {
        return [expr {$left_rank < $right_rank ? -1 : 1}]
    }
    if {$left_corner ne $right_corner} {
        return [string compare $left_corner $right_corner]
    }
    string compare $left_at $right_at
}

# Rows of the typical value and mean +- 3 sigma of each error at each point
proc tail::report {typical sampled samples} {
    set labels {boost_cm_uvv regulated plain_cm_uvv plain delta_cm_uvv {plain - regulated}}
    set table [dict create]
    foreach {name label} $labels {
        set spread [dict create]
        dict for {run value} [tail::collect $sampled $name] {
            if {![regexp {^(.+)_sample_[0-9]+$} $run -> point]} {
                error "tail: $run in $sampled is no mismatch sample"
            }
            dict lappend spread $point $value
        }
        dict for {point value} [tail::collect $typical $name] {
            if {[string match *_sample_* $point]} {
                error "tail: $point in $typical is a mismatch sample"
            }
            if {![dict exists $spread $point]} {
                error "tail: $sampled has no samples at $point"
            }
            set values [dict get $spread $point]
            if {[llength $values] != $samples} {
                error "tail: $point has [llength $values] samples of $name, expected $samples"
            }
            lassign [montecarlo::stats $values] mean sigma three
            dict lappend table $point [format "| %s | %s | %s | %.4g | %.4g | %.4g | %.4g | %.4g |" \
                {*}[tail::cells $point] $label $value $mean $three \
                [expr {$mean - $three}] [expr {$mean + $three}]]
        }
    }
    set rows {}
    foreach point [lsort -command tail::compare [dict keys $table]] {
        lappend rows {*}[dict get $table $point]
    }
    return $rows
}

# Rows of the typical operating figures at each point
proc tail::operating {typical} {
    set columns {}
    foreach name {idd_ua vsd x_uvv rtail_gohm} {
        foreach tail {boost plain} {
            lappend columns [tail::collect $typical ${tail}_$name]
        }
    }
    set rows {}
    foreach point [lsort -command tail::compare [dict keys [lindex $columns 0]]] {
        set row [format "| %s | %s |" {*}[tail::cells $point]]
        foreach column $columns {
            append row [format " %.5g |" [dict get $column $point]]
        }
        lappend rows $row
    }
    return $rows
}

proc tail::print_report {typical sampled samples} {
    set errors [tail::report $typical $sampled $samples]
    set operating [tail::operating $typical]

    puts "opamp_in own common-mode error at 50 Hz in uV/V, schematic,\
        typical from $typical, $samples mismatch samples from $sampled"
    puts "| Corner | vcm (V) | Tail | Typical | Mean | 3 sigma | Mean - 3 sigma | Mean + 3 sigma |"
    puts "|---|---|---|---|---|---|---|---|"
    puts [join $errors \n]
    puts ""
    puts "operating point and tail at 50 Hz, schematic, typical from $typical"
    puts "| Corner | vcm (V) | Idd regulated (uA) | Idd plain (uA) | XM5 Vsd regulated (V) | XM5 Vsd plain (V)\
        | v(x)/v(cm) regulated (uV/V) | v(x)/v(cm) plain (uV/V) | Rtail regulated (Gohm) | Rtail plain (Gohm) |"
    puts "|---|---|---|---|---|---|---|---|---|---|"
    puts [join $operating \n]
}

proc tail::main {argv} {
    if {[lindex $argv 0] eq "report"} {
        if {[llength $argv] != 4 || ![string is integer -strict [lindex $argv 3]]} {
            error "usage: tclsh scripts/tail.tcl report TYPICAL_RUN SAMPLED_RUN SAMPLES"
        }
        tail::print_report {*}[lrange $argv 1 end]
        return
    }
    foreach {name value} [tail::measure [wrdata::rundir $argv]] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tail::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
