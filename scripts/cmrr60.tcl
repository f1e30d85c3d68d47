# cmrr at both mains frequencies from the cmrr60 records

source [file join [file dirname [info script]] samples.tcl]

namespace eval cmrr60 {
    variable corners {tt ss_cold ff_hot}
    variable vcm {0.7 1.3}
    variable samples 30
    variable frequencies {50 60}
}

# Signed CMRR of one sample at 50 and 60 Hz
proc cmrr60::points {dir} {
    variable frequencies
    set points [samples::ratios $dir cmrr60.dat acm]
    lmap f $frequencies {records::pick $points $f}
}

# Row of the larger magnitude among rows of equal layout, judged by the last field
proc cmrr60::worse {rows} {
    set result [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {abs([lindex $row end]) > abs([lindex $result end])} {
            set result $row
        }
    }
    return $result
}

# Bands at each corner, common mode and frequency, then the worse common mode
proc cmrr60::collect {runs data} {
    variable corners
    variable vcm
    variable samples
    variable frequencies
    set folder [file join $runs spec cmrr60]
    set bands {}
    set summary {}
    foreach corner $corners {
        set rows [dict create]
        foreach level $vcm {
            set dirs [samples::folders $folder ${corner}_vcm_$level cmrr60 $corner $samples]
            dict set rows $level [records::bands $dirs cmrr60::points]
            foreach row [dict get $rows $level] {
                lassign $row f mean sigma low high worst
                lappend bands [list $corner $level $f $mean [expr {3.0 * $sigma}] $low $high $worst]
            }
        }
        foreach f $frequencies {
            set candidates [lmap level $vcm {list $level [lindex [records::pick [dict get $rows $level] $f] end]}]
            lassign [cmrr60::worse $candidates] level worst
            lappend summary [list $corner $f $level $worst [samples::db $worst]]
        }
    }
    set band_header {corner vcm_v frequency_hz mean_uvv three_sigma_uvv low_uvv high_uvv worst_uvv}
    set summary_header {corner frequency_hz vcm_v worst_uvv cmrr_db}
    records::write [file join $data cmrr60_bands.dat] $band_header $bands
    records::write [file join $data cmrr60_table.dat] $summary_header $summary
    list $band_header $bands $summary_header $summary
}

proc cmrr60::main {runs data} {
    variable corners
    variable samples
    file mkdir $data
    puts "CMRR at 50 and 60 Hz from [file join $runs spec cmrr60] at [join $corners {, }], $samples mismatch samples"
    puts "  $records::netlist"
    lassign [cmrr60::collect $runs $data] band_header bands summary_header summary
    records::show "  signed Acm/Adm referred to the input, mean and 3 sigma at each common mode" $band_header $bands
    records::show "  worse bound over both common modes, and in dB" $summary_header $summary
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    records::run "tclsh scripts/cmrr60.tcl RUN_FOLDER DATA_FOLDER" 2 cmrr60::main
}
