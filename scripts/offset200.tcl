# offset spread from 200 samples of the offset row's bench

source [file join [file dirname [info script]] records.tcl]

namespace eval offset200 {
    variable samples 200
    variable row_samples 30
}

# vos_mv of each sample from its post.log, in sample order
proc offset200::values {folder count} {
    if {![file isdirectory $folder]} {
        error "offset200: no runs in $folder"
    }
    set found [dict create]
    foreach dir [glob -nocomplain -directory $folder -type d *] {
        if {![regexp {^tt_sample_([0-9]+)$} [file tail $dir] -> sample]} {
            error "offset200: unexpected run folder $dir"
        }
        set path [file join $dir post.log]
        set text [wrdata::slurp $path offset200]
        if {![regexp -line {^vos_mv = (\S+)\s*$} $text -> value]} {
            error "offset200: $path has no vos_mv, so that sample's bias is dead or its run failed"
        }
        if {![wrdata::number $value]} {
            error "offset200: $path gives '$value' for vos_mv"
        }
        dict set found $sample $value
    }
    set values {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        if {![dict exists $found $sample]} {
            error "offset200: sample $sample is missing from $folder"
        }
        lappend values [dict get $found $sample]
    }
    if {[dict size $found] != $count} {
        error "offset200: $folder holds [dict size $found] samples, expected $count"
    }
    return $values
}

# Mean, sigma, 3 sigma, both bounds and the worse, of the first count values
proc offset200::row {values count} {
    lassign [records::band [lrange $values 0 [expr {$count - 1}]]] mean sigma low high worst
    list $count $mean $sigma [expr {3.0 * $sigma}] $low $high $worst
}

proc offset200::main {runs data} {
    variable samples
    variable row_samples
    file mkdir $data
    set values [offset200::values [file join $runs spec offset] $samples]
    puts "offset.vos_mv from each sample's post.log in [file join $runs spec offset], tt, vcm 1.0 V"
    puts "  $records::netlist"
    set header {samples mean_mv sigma_mv three_sigma_mv low_mv high_mv worst_mv}
    set table [list [offset200::row $values $row_samples] [offset200::row $values $samples]]
    records::write [file join $data offset200_table.dat] $header $table
    records::show "  the offset row's $row_samples samples (1 to $row_samples) beside all $samples" $header $table
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    records::run "tclsh scripts/offset200.tcl RUN_FOLDER DATA_FOLDER" 2 offset200::main
}
