# supply rejection from the psrr records

source [file join [file dirname [info script]] samples.tcl]

namespace eval psrr {
    variable corners {tt ss_cold ff_hot}
    variable samples 30
    variable spot_frequencies {50 1e3}
    variable columns {mean_uvv sigma_uvv low_uvv high_uvv worst_uvv}
}

# Signed supply gain of one sample, the 50 Hz run merged into the sweep
proc psrr::points {dir} {
    samples::ratios $dir {psrr_sweep.dat psrr_50hz.dat} avdd
}

# Curves of every corner into the data folder, and the spot rows with their dB
proc psrr::collect {runs data} {
    variable corners
    variable columns
    variable spot_frequencies
    variable samples
    set folder [file join $runs spec psrr]
    set table {}
    foreach corner $corners {
        set dirs [samples::folders $folder $corner psrr $corner $samples]
        set rows [records::bands $dirs psrr::points]
        records::write [file join $data psrr_$corner.dat] [concat frequency_hz $columns] $rows
        foreach f $spot_frequencies {
            lassign [records::pick $rows $f] -> mean sigma low high worst
            lappend table [list $corner $f $mean [expr {3.0 * $sigma}] $worst [samples::db $worst]]
        }
    }
    set header {corner frequency_hz mean_uvv three_sigma_uvv worst_uvv psrr_db}
    records::write [file join $data psrr_table.dat] $header $table
    list $header $table
}

proc psrr::main {runs data} {
    variable corners
    variable samples
    file mkdir $data
    puts "supply rejection from [file join $runs spec psrr] at [join $corners {, }], $samples mismatch samples"
    puts "  $records::netlist"
    lassign [psrr::collect $runs $data] header table
    records::show "  supply gain referred to the input, mean and 3 sigma, worse bound and its rejection" \
        $header $table
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    records::run "tclsh scripts/psrr.tcl RUN_FOLDER DATA_FOLDER" 2 psrr::main
}
