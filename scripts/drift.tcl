# offset drift from the offset_drift records

foreach script {records.tcl transient.tcl} {
    source [file join [file dirname [info script]] $script]
}

namespace eval drift {
    variable samples 30
    variable temperatures {-40 27 125}
}

# Least-squares slope of values against temperatures
proc drift::slope {temperatures values} {
    set count [llength $temperatures]
    if {$count < 2 || [llength $values] != $count} {
        error "drift: a slope needs two points or more of equal count"
    }
    set mean_t 0.0
    set mean_v 0.0
    foreach t $temperatures v $values {
        set mean_t [expr {$mean_t + $t / double($count)}]
        set mean_v [expr {$mean_v + $v / double($count)}]
    }
    set products 0.0
    set squares 0.0
    foreach t $temperatures v $values {
        set products [expr {$products + ($t - $mean_t) * ($v - $mean_v)}]
        set squares [expr {$squares + ($t - $mean_t) ** 2}]
    }
    if {$squares == 0.0} {
        error "drift: every point is at the same temperature"
    }
    expr {$products / $squares}
}

# Offset of one run in mV, failing when its settled supply current leaves the window
proc drift::offset {dir temperature} {
    if {[catch {window::at tt $temperature} window]} {
        error "drift: no supply-current window at $temperature C"
    }
    set params [wrdata::params [file join $dir offset.par]]
    foreach key {settled gain} {
        if {![dict exists $params $key]} {
            error "drift: [file join $dir offset.par] has no $key"
        }
    }
    set data [wrdata::load [file join $dir offset.dat]]
    set idd [wrdata::tail_mean [wrdata::vector $data time] [wrdata::vector $data idd] [dict get $params settled]]
    lassign $window low high
    if {$idd < $low || $idd > $high} {
        error [format "drift: supply current %.4g uA in %s is outside the %s C window, so the bias is dead" \
            [expr {$idd * 1e6}] $dir $temperature]
    }
    transient::offset_mv $data $params
}

# Offsets of every run as a dict of sample -> temperature -> mV
proc drift::offsets {folder} {
    variable samples
    variable temperatures
    if {![file isdirectory $folder]} {
        error "drift: no runs in $folder"
    }
    set found [dict create]
    foreach dir [lsort -dictionary [glob -nocomplain -directory $folder -type d *]] {
        if {![regexp {^tt_temp_(-?[0-9.]+)_sample_([0-9]+)$} [file tail $dir] -> temperature sample]} {
            error "drift: unexpected run folder $dir"
        }
        set temperature [format %.0f $temperature]
        if {$temperature ni $temperatures} {
            error "drift: $dir is at $temperature C, which is none of $temperatures"
        }
        dict set found $sample $temperature [drift::offset $dir $temperature]
    }
    if {[dict size $found] != $samples} {
        error "drift: $folder holds [dict size $found] samples, expected $samples"
    }
    dict for {sample points} $found {
        if {[dict size $points] != [llength $temperatures]} {
            error "drift: sample $sample has runs at [lsort -integer [dict keys $points]] C only"
        }
    }
    return $found
}

# Rows of each sample's offsets and slope, then the statistics of each column
proc drift::collect {runs data} {
    variable temperatures
    set offsets [drift::offsets [file join $runs spec offset_drift]]
    set rows {}
    foreach sample [lsort -integer [dict keys $offsets]] {
        set values [lmap t $temperatures {dict get $offsets $sample $t}]
        set slope [expr {1e3 * [drift::slope $temperatures $values]}]
        lappend rows [concat $sample $values $slope]
    }
    set names [concat [lmap t $temperatures {string cat vos_mv_at_ $t}] slope_uv_per_c]
    records::write [file join $data drift_samples.dat] [concat sample $names] $rows

    set table {}
    set column 1
    foreach name $names {
        lassign [records::band [lmap row $rows {lindex $row $column}]] mean sigma low high worst
        lappend table [list $name $mean $sigma [expr {3.0 * $sigma}] $worst]
        incr column
    }
    set header {figure mean sigma three_sigma worst}
    records::write [file join $data drift_table.dat] $header $table
    list $header $table
}

proc drift::main {runs data} {
    variable samples
    variable temperatures
    file mkdir $data
    puts "offset drift from [file join $runs spec offset_drift], tt at 3.3 V, [join $temperatures {, }] C,\
        $samples mismatch samples"
    puts "  $records::netlist"
    lassign [drift::collect $runs $data] header table
    records::show "  offset in mV at each temperature and slope in uV/C, worse bound of mean +- 3 sigma" \
        $header $table
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    records::run "tclsh scripts/drift.tcl RUN_FOLDER DATA_FOLDER" 2 drift::main
}
