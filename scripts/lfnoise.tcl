# 0.1 to 10 Hz input noise

source [file join [file dirname [info script]] lines.tcl]

namespace eval lfnoise {
    variable low 0.1
    variable high 10.0
    variable crest 6.6
    variable agreement 0.02
}

# Rms of a noise density over [low, high]. Each interval is taken as a power
# law, which is exact for a flat and for a 1/f density.
proc lfnoise::integrate {frequency density low high} {
    set count [llength $frequency]
    if {$count < 2 || [llength $density] != $count} {
        error "lfnoise: noise record of unequal or too short length"
    }
    foreach f $frequency value $density {
        if {![wrdata::number $f] || ![wrdata::number $value]} {
            error "lfnoise: noise record holds '$f $value', which is not a number pair"
        }
        if {$value <= 0.0} {
            error "lfnoise: noise density $value at $f Hz"
        }
    }
    if {abs([lindex $frequency 0] / $low - 1.0) > 1e-3 || abs([lindex $frequency end] / $high - 1.0) > 1e-3} {
        error [format "lfnoise: the record spans %g to %g Hz, not the band %g to %g Hz" \
            [lindex $frequency 0] [lindex $frequency end] $low $high]
    }

    # sum the power-law intervals
    set total 0.0
    foreach f1 [lrange $frequency 0 end-1] f2 [lrange $frequency 1 end] \
            d1 [lrange $density 0 end-1] d2 [lrange $density 1 end] {
        if {$f2 <= $f1} {
            error "lfnoise: frequencies do not rise at $f1 Hz"
        }
        set s1 [expr {$d1 * $d1}]
        set ratio [expr {double($f2) / $f1}]
        set exponent [expr {log($d2 * $d2 / $s1) / log($ratio)}]
        if {abs($exponent + 1.0) < 1e-9} {
            set part [expr {$s1 * $f1 * log($ratio)}]
        } else {
            set part [expr {$s1 * $f1 / ($exponent + 1.0) * (pow($ratio, $exponent + 1.0) - 1.0)}]
        }
        set total [expr {$total + $part}]
    }
    expr {sqrt($total)}
}

# Row of one corner: corner, rms and peak-to-peak in uV, density at 1 Hz, supply current
proc lfnoise::measure {runs corner} {
    variable low
    variable high
    variable crest
    variable agreement
    set dir [lines::folder $runs lfnoise $corner]
    set path [file join $dir lfnoise.par]
    set params [wrdata::params $path]
    set idd [lines::bias [lines::param $params idd $path] $corner]

    # integrate the input-referred density
    set data [wrdata::load [file join $dir lfnoise.dat]]
    set frequency [wrdata::vector $data [dict get $data __scale]]
    set density [wrdata::vector $data inoise_spectrum]
    set rms [lfnoise::integrate $frequency $density $low $high]

    # compare with ngspice's own integral of the same sweep
    set reference [lines::param $params ngspice_total $path]
    if {![wrdata::number $reference] || $reference <= 0.0 || abs($rms / $reference - 1.0) > $agreement} {
        error [format "lfnoise: %s integrates to %.4g V rms, but ngspice gives %s" $dir $rms $reference]
    }
    set at_one_hz [wrdata::at $frequency $density 1.0]
    list $corner [expr {$rms * 1e6}] [expr {$crest * $rms * 1e6}] [expr {$at_one_hz * 1e9}] [expr {$idd * 1e6}]
}

proc lfnoise::main {runs} {
    variable low
    variable high
    variable crest
    puts "0.1 to 10 Hz input noise from .noise in $runs, bridge resistance noiseless"
    lassign [lines::collect [list lfnoise::measure $runs]] rows dead
    lines::show "  input-referred, peak-to-peak taken as $crest times rms" \
        {corner rms_uv peak_to_peak_uv en_1hz_nv idd_ua} $rows
    lines::finish lfnoise $dead
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    records::run "tclsh scripts/lfnoise.tcl RUN_FOLDER" 1 lfnoise::main
}
