# statistics over the sample folders of a mismatch record

source [file join [file dirname [info script]] records.tcl]

namespace eval samples {}

# Rejection in dB of an error referred to the input, given in uV/V
proc samples::db {uvv} {
    if {![wrdata::number $uvv] || $uvv == 0.0} {
        error "samples: '$uvv' uV/V has no rejection in dB"
    }
    expr {20.0 * log10(1e6 / abs($uvv))}
}

# Sample folders of one run point, each after its bias check
proc samples::folders {folder point bench corner count} {
    if {![file isdirectory $folder]} {
        error "samples: no runs in $folder"
    }
    set dirs {}
    foreach dir [lsort -dictionary [glob -nocomplain -directory $folder -type d ${point}_sample_*]] {
        if {![regexp {_sample_[0-9]+$} [file tail $dir]]} {
            error "samples: unexpected run folder $dir"
        }
        records::bias $dir $bench $corner
        lappend dirs $dir
    }
    if {[llength $dirs] != $count} {
        error "samples: $point has [llength $dirs] samples in $folder, expected $count"
    }
    return $dirs
}

# Signed ratio of two complex vectors in uV/V at every frequency of the given files, in order
proc samples::ratios {dir files numerator} {
    set points {}
    foreach name $files {
        set data [wrdata::load [file join $dir $name]]
        set frequency [wrdata::vector $data [dict get $data __scale]]
        foreach f $frequency adm [wrdata::vector $data adm] value [wrdata::vector $data $numerator] {
            if {[llength $adm] != 2 || [llength $value] != 2} {
                error "samples: [file join $dir $name] holds no complex adm and $numerator"
            }
            lappend points [list $f [cmrr::signed_uvv $adm $value]]
        }
    }
    lsort -real -index 0 $points
}
