# datasheet records from the transistor runs

foreach script {wrdata.tcl cmrr.tcl gain.tcl montecarlo.tcl startup.tcl} {
    source [file join [file dirname [info script]] $script]
}

namespace eval records {
    variable corners {tt ss_cold ff_hot}
    variable samples 30
    variable mains_vcm {0.7 0.8 0.9 1.0 1.1 1.2 1.3}
    variable band_vcm {0.7 1.3}
    variable table_frequencies {1 10 50 100 1e3 1e4 1e5}
    variable noise_frequencies {1 10 100 1e3 1e4 1e5}
    variable netlist "the drawn whole, extracted flat"
}

# Fail unless the run's supply current sits inside its corner's window
proc records::bias {dir bench corner} {
    if {![dict exists $window::limits $corner]} {
        error "records: no supply-current window for corner '$corner'"
    }
    set params [wrdata::params [file join $dir $bench.par]]
    if {![dict exists $params idd]} {
        error "records: [file join $dir $bench.par] has no idd"
    }
    lassign [dict get $window::limits $corner] low high
    set idd [dict get $params idd]
    if {$idd < $low || $idd > $high} {
        error [format "records: supply current %.4g uA in %s is outside the %s window, so the bias is dead" \
            [expr {$idd * 1e6}] $dir $corner]
    }
    return $idd
}

# Keep each phase within 180 degrees of the one before
proc records::unwrap {degrees} {
    set result {}
    set offset 0.0
    set previous {}
    foreach value $degrees {
        set value [expr {$value + $offset}]
        if {$previous ne ""} {
            while {$value - $previous > 180.0} {
                set value [expr {$value - 360.0}]
                set offset [expr {$offset - 360.0}]
            }
            while {$value - $previous < -180.0} {
                set value [expr {$value + 360.0}]
                set offset [expr {$offset + 360.0}]
            }
        }
        lappend result $value
        set previous $value
    }
    return $result
}

# Rows of frequency, gain in dB and phase in degrees
proc records::bode {frequency response} {
    if {[llength $frequency] < 2 || [llength $frequency] != [llength $response]} {
        error "records: gain record of unequal or too short length"
    }
    set phases {}
    foreach value $response {
        if {[cx::abs $value] == 0.0} {
            error "records: zero gain in the gain record"
        }
        lappend phases [expr {180.0 / acos(-1.0) * [cx::arg $value]}]
    }
    set rows {}
    foreach f $frequency value $response phase [records::unwrap $phases] {
        lappend rows [list $f [expr {20.0 * log10([cx::abs $value])}] $phase]
    }
    return $rows
}

# Mean, sigma, the 3 sigma bounds and the bound of larger magnitude
proc records::band {values} {
    lassign [montecarlo::stats $values] mean sigma three
    set low [expr {$mean - $three}]
    set high [expr {$mean + $three}]
    set worst [expr {abs($low) > abs($high) ? $low : $high}]
    list $mean $sigma $low $high $worst
}

# Row whose first field is the frequency f, within 0.1 %
proc records::pick {rows f} {
    foreach row $rows {
        if {abs([lindex $row 0] / $f - 1.0) < 1e-3} {
            return $row
        }
    }
    error "records: no point at $f Hz"
}

# Signed CMRR of one sample at every frequency, the 50 Hz run merged into the sweep
proc records::cmrr_points {dir} {
    set points {}
    foreach name {cmrr_sweep.dat cmrr_50hz.dat} {
        set data [wrdata::load [file join $dir $name]]
        set frequency [wrdata::vector $data [dict get $data __scale]]
        foreach f $frequency adm [wrdata::vector $data adm] acm [wrdata::vector $data acm] {
            if {[llength $adm] != 2 || [llength $acm] != 2} {
                error "records: [file join $dir $name] holds no complex adm and acm"
            }
            lappend points [list $f [cmrr::signed_uvv $adm $acm]]
        }
    }
    lsort -real -index 0 $points
}

# Band rows over the samples (frequency, mean, sigma, low, high, worst), where
# reader gives one sample's {frequency value} points
proc records::bands {dirs reader} {
    set grid {}
    set columns {}
    foreach dir $dirs {
        set points [{*}$reader $dir]
        if {$grid eq ""} {
            set grid [lmap point $points {lindex $point 0}]
            set columns [lrepeat [llength $grid] {}]
        }
        if {[llength $points] != [llength $grid]} {
            error "records: $dir has [llength $points] frequencies, expected [llength $grid]"
        }
        set index 0
        foreach point $points f $grid {
            if {abs([lindex $point 0] / $f - 1.0) > 1e-6} {
                error "records: $dir has [lindex $point 0] Hz where the other samples have $f Hz"
            }
            lset columns $index [concat [lindex $columns $index] [lindex $point 1]]
            incr index
        }
    }
    if {[llength $grid] == 0} {
        error "records: no sample folders"
    }
    set rows {}
    foreach f $grid values $columns {
        lappend rows [concat $f [records::band $values]]
    }
    return $rows
}

# Band rows over the CMRR samples of one common mode
proc records::cmrr_band {dirs} {
    records::bands $dirs records::cmrr_points
}

# Sample folders of the CMRR runs, as a dict of common mode -> folders
proc records::cmrr_runs {folder} {
    variable samples
    variable mains_vcm
    if {![file isdirectory $folder]} {
        error "records: no CMRR runs in $folder"
    }
    set found [dict create]
    foreach dir [lsort -dictionary [glob -nocomplain -directory $folder -type d *]] {
        if {![regexp {^tt_vcm_([0-9.]+)_sample_[0-9]+$} [file tail $dir] -> vcm]} {
            error "records: unexpected run folder $dir"
        }
        records::bias $dir cmrr_sweep tt
        dict lappend found [format %.1f $vcm] $dir
    }
    set result [dict create]
    foreach vcm $mains_vcm {
        set key [format %.1f $vcm]
        set dirs [expr {[dict exists $found $key] ? [dict get $found $key] : {}}]
        if {[llength $dirs] != $samples} {
            error "records: vcm $key V has [llength $dirs] samples in $folder, expected $samples"
        }
        dict set result $key $dirs
    }
    return $result
}

# Run a script's main from the command line, exiting 1 on any error
proc records::run {usage count main} {
    if {[llength $::argv] != $count} {
        puts stderr "usage: $usage"
        exit 1
    }
    if {[catch {{*}$main {*}$::argv} message]} {
        puts stderr $message
        exit 1
    }
}

# Number in the given format or as a whole number, any other word as it is
proc records::field {field format} {
    if {![string is double -strict $field]} {
        return $field
    }
    if {$field == round($field) && abs($field) < 1e9} {
        return [format %.0f $field]
    }
    format $format $field
}

# Write a table with a header line of column names
proc records::write {path columns rows} {
    set channel [open $path w]
    puts $channel [join $columns " "]
    foreach row $rows {
        if {[llength $row] != [llength $columns]} {
            close $channel
            error "records: row '$row' does not fit the columns of $path"
        }
        puts $channel [join [lmap field $row {records::field $field %.6g}] " "]
    }
    close $channel
    puts "  wrote $path ([llength $rows] rows)"
}

# Record of one corner run, after its bias check
proc records::corner_record {runs bench corner} {
    set dir [file join $runs corners spec $bench $corner]
    records::bias $dir $bench $corner
    wrdata::load [file join $dir $bench.dat]
}

# Gain and phase at each corner
proc records::collect_bode {runs data} {
    variable corners
    set summary {}
    foreach corner $corners {
        set record [records::corner_record $runs bode $corner]
        set frequency [wrdata::vector $record [dict get $record __scale]]
        set response [wrdata::vector $record adm]
        records::write [file join $data bode_$corner.dat] {frequency_hz gain_db phase_deg} \
            [records::bode $frequency $response]
        set bandwidth [gain::bandwidth $frequency $response]
        lappend summary [list $corner [cx::abs [lindex $response 0]] [expr {$bandwidth / 1e3}]]
    }
    records::write [file join $data bode_table.dat] {corner gain_vv bw_khz} $summary
    return $summary
}

# CMRR bands against frequency and against the common mode
proc records::collect_cmrr {runs data} {
    variable band_vcm
    variable table_frequencies
    set folder [file join $runs cmrr_sweep spec cmrr_sweep]
    set bands [dict create]
    dict for {vcm dirs} [records::cmrr_runs $folder] {
        dict set bands $vcm [records::cmrr_band $dirs]
    }
    set columns {mean_uvv sigma_uvv low_uvv high_uvv worst_uvv}

    # write the curves and the table against frequency
    set table {}
    foreach vcm $band_vcm {
        set rows [dict get $bands [format %.1f $vcm]]
        records::write [file join $data cmrr_sweep_vcm_$vcm.dat] [concat frequency_hz $columns] $rows
        foreach f $table_frequencies {
            lappend table [concat $vcm [records::pick $rows $f]]
        }
    }
    records::write [file join $data cmrr_sweep_table.dat] [concat vcm_v frequency_hz $columns] $table

    # pick 50 Hz at each common mode
    set mains {}
    dict for {vcm rows} $bands {
        lappend mains [concat $vcm [lrange [records::pick $rows 50] 1 end]]
    }
    records::write [file join $data cmrr_50hz_vcm.dat] [concat vcm_v $columns] $mains
    list $table $mains
}

# Input noise density at each corner
proc records::collect_noise {runs data} {
    variable corners
    variable noise_frequencies
    set curves {}
    foreach corner $corners {
        set record [records::corner_record $runs noise_spectrum $corner]
        set rows {}
        foreach f [wrdata::vector $record [dict get $record __scale]] density [wrdata::vector $record inoise_spectrum] {
            if {$density <= 0.0} {
                error "records: noise density $density at $f Hz at $corner"
            }
            lappend rows [list $f [expr {$density * 1e9}]]
        }
        records::write [file join $data noise_$corner.dat] {frequency_hz en_nv} $rows
        lappend curves $rows
    }
    set table {}
    foreach f $noise_frequencies {
        set row [list $f]
        foreach rows $curves {
            lappend row [lindex [records::pick $rows $f] 1]
        }
        lappend table $row
    }
    records::write [file join $data noise_table.dat] [concat frequency_hz [lmap corner $corners {string cat en_nv_ $corner}]] $table
    return $table
}

# Supply ramp with enable, at each corner
proc records::collect_startup {runs data} {
    variable corners
    set summary {}
    foreach corner $corners {
        set record [records::corner_record $runs startup_ramp $corner]
        set time [wrdata::vector $record time]
        set supply [wrdata::vector $record supply]
        set idd [wrdata::vector $record idd]
        set out [wrdata::vector $record out]
        set rows {}
        foreach t $time v $supply i $idd o $out {
            lappend rows [list [expr {$t * 1e6}] $v $o [expr {$i * 1e6}]]
        }
        records::write [file join $data startup_$corner.dat] {time_us supply_v out_v idd_ua} $rows

        # measure the start-up as the start-up row does
        lassign [dict get $window::limits $corner] low high
        set seconds [startup::settle_time $time $idd $out 0.0 $low $high 0.02 30e-6]
        set tail [expr {[lindex $time end] - 30e-6}]
        lappend summary [list $corner [expr {$seconds * 1e6}] \
            [wrdata::tail_mean $time $out $tail] [expr {1e6 * [wrdata::tail_mean $time $idd $tail]}]]
    }
    records::write [file join $data startup_table.dat] {corner t_start_us out_v idd_ua} $summary
    return $summary
}

# Print a table under a heading
proc records::show {heading columns rows} {
    puts $heading
    puts "  [join $columns { }]"
    foreach row $rows {
        puts "  [join [lmap field $row {records::field $field %.4g}] { }]"
    }
}

proc records::main {runs data} {
    variable corners
    variable samples
    variable netlist
    file mkdir $data

    # name the run behind every file
    set config benches/records/records.toml
    set corner_runs "runs in [file join $runs corners] of $config at [join $corners {, }], no mismatch, $netlist"
    set cmrr_runs "runs in [file join $runs cmrr_sweep] of $config at tt, $samples mismatch samples, $netlist"
    set channel [open [file join $data sources.txt] w]
    puts $channel "bode_*.dat, noise_*.dat, startup_*.dat and their tables: $corner_runs"
    puts $channel "cmrr_*.dat: $cmrr_runs"
    close $channel

    puts "gain and phase from $corner_runs"
    records::show "  low-frequency gain and -3 dB bandwidth" {corner gain_vv bw_khz} \
        [records::collect_bode $runs $data]

    puts "CMRR from $cmrr_runs"
    lassign [records::collect_cmrr $runs $data] table mains
    set columns {mean_uvv sigma_uvv low_uvv high_uvv worst_uvv}
    records::show "  against frequency" [concat vcm_v frequency_hz $columns] $table
    records::show "  at 50 Hz against the common mode" [concat vcm_v $columns] $mains

    puts "input noise from $corner_runs"
    records::show "  density in nV/rtHz" [concat frequency_hz $corners] [records::collect_noise $runs $data]

    puts "start-up from $corner_runs"
    records::show "  settling after the supply ramp" {corner t_start_us out_v idd_ua} \
        [records::collect_startup $runs $data]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    records::run "tclsh scripts/records.tcl RUN_FOLDER DATA_FOLDER" 2 records::main
}
