# chopped noise estimate in each parked phase

foreach script {lfnoise.tcl noise.tcl} {
    source [file join [file dirname [info script]] $script]
}

namespace eval noise_chop {
    variable phases {p1 p2}
    variable spot 1e3
    variable agreement 0.01

    # Fit where the white part shows and the closed-loop gain is still flat.
    # The kit's PMOS flicker falls a little faster than 1/f, so a fit that
    # reaches down to 0.1 Hz would take much of the pair's white noise for flicker.
    variable fit_low 100.0
    variable fit_high 2512.0
    variable fit_tolerance 0.1
    variable flatness 0.02

    # Devices whose offset and flicker the choppers modulate: each op-amp's
    # input pair and the mirror stacks below CH3, by instance name
    variable chopped {
        {n\.xfront\.xa\.} {xm1 xm2 xm3a xm3b xm3c xm4a xm4b xm4c}
        {n\.xfront\.xb\.} {xm1 xm2 xm3a xm3b xm3c xm4a xm4b xm4c}
        {n\.xdiff\.xamp\.} {xm1 xm2 xm3a xm3b xm4a xm4b}
    }
}

# Read an ASCII rawfile of one noise sweep. Returns a dict of name -> list of
# densities with the key __scale for the frequencies. ngspice gives PSP's two
# flicker sources one name, so a repeated name is added in power.
proc noise_chop::load {path} {
    set text [wrdata::slurp $path noise_chop]
    set marker [string first "\nValues:\n" $text]
    if {$marker < 0} {
        error "noise_chop: $path has no Values section"
    }
    set header [split [string range $text 0 $marker-1] \n]
    set body [string range $text $marker+9 end]

    # header fields
    set fields [dict create]
    set names {}
    set listing 0
    foreach line $header {
        if {$listing} {
            set parts [split $line \t]
            if {[llength $parts] != 4 || [lindex $parts 1] != [llength $names]} {
                error "noise_chop: $path has a garbled variable line '$line'"
            }
            lappend names [lindex $parts 2]
        } elseif {[regexp {^([^:]+):\s*(.*)$} $line -> key value]} {
            dict set fields $key $value
            if {$key eq "Variables"} {
                set listing 1
            }
        }
    }
    foreach key {Plotname {No. Variables} {No. Points}} {
        if {![dict exists $fields $key]} {
            error "noise_chop: $path has no '$key' line"
        }
    }
    if {[dict get $fields Plotname] ne "Noise Spectral Density Curves"} {
        error "noise_chop: $path holds '[dict get $fields Plotname]', not the noise spectrum"
    }
    set count [dict get $fields {No. Variables}]
    set points [dict get $fields {No. Points}]
    if {[llength $names] != $count || [lindex $names 0] ne "frequency"} {
        error "noise_chop: $path lists [llength $names] variables, expected $count from frequency on"
    }

    # values, point by point
    set words [regexp -all -inline {\S+} $body]
    if {[llength $words] != $points * ($count + 1)} {
        error "noise_chop: $path holds [llength $words] values, expected [expr {$points * ($count + 1)}]"
    }
    set columns [lrepeat $count {}]
    set index 0
    for {set point 0} {$point < $points} {incr point} {
        if {[lindex $words $index] ne $point} {
            error "noise_chop: $path has point [lindex $words $index] where $point belongs"
        }
        incr index
        for {set column 0} {$column < $count} {incr column} {
            set value [lindex $words $index]
            if {![wrdata::number $value]} {
                error "noise_chop: $path has '$value' in [lindex $names $column] at point $point"
            }
            lset columns $column end+1 $value
            incr index
        }
    }
    set result [dict create __scale [lindex $columns 0]]
    foreach name [lrange $names 1 end] values [lrange $columns 1 end] {
        if {[dict exists $result $name]} {
            set values [lmap old [dict get $result $name] new $values {expr {hypot($old, $new)}}]
        }
        dict set result $name $values
    }
    foreach name {inoise_spectrum onoise_spectrum} {
        if {![dict exists $result $name]} {
            error "noise_chop: $path has no $name"
        }
    }
    return $result
}

# Fit power = a + b/f over the points, each weighted by its own size
proc noise_chop::fit {frequency power} {
    if {[llength $frequency] < 3 || [llength $power] != [llength $frequency]} {
        error "noise_chop: fit of unequal or too short records"
    }
    set s11 0.0
    set s12 0.0
    set s22 0.0
    set r1 0.0
    set r2 0.0
    foreach f $frequency p $power {
        if {$f <= 0.0 || $p <= 0.0} {
            error "noise_chop: cannot fit power $p at $f Hz"
        }
        set u [expr {1.0 / $p}]
        set v [expr {1.0 / ($f * $p)}]
        set s11 [expr {$s11 + $u * $u}]
        set s12 [expr {$s12 + $u * $v}]
        set s22 [expr {$s22 + $v * $v}]
        set r1 [expr {$r1 + $u}]
        set r2 [expr {$r2 + $v}]
    }
    set determinant [expr {$s11 * $s22 - $s12 * $s12}]
    if {$determinant <= 0.0} {
        error "noise_chop: the fit has no unique solution"
    }
    list [expr {($r1 * $s22 - $r2 * $s12) / $determinant}] [expr {($r2 * $s11 - $r1 * $s12) / $determinant}]
}

# Largest relative distance of a + b/f from the points
proc noise_chop::misfit {frequency power a b} {
    set worst 0.0
    foreach f $frequency p $power {
        set worst [expr {max($worst, abs(($a + $b / $f) / $p - 1.0))}]
    }
    return $worst
}

# Device totals of the chopped instances, failing for any that is missing
proc noise_chop::chopped_devices {totals} {
    variable chopped
    set found {}
    set missing {}
    foreach {prefix instances} $chopped {
        foreach instance $instances {
            set matches [lsearch -all -inline -regexp [dict keys $totals] "^${prefix}${instance}\\.\[^.\]+\$"]
            if {[llength $matches] == 0} {
                lappend missing [string map {\\ {}} $prefix]$instance
            }
            lappend found {*}$matches
        }
    }
    if {[llength $found] == 0} {
        error "noise_chop: no chopped device in the noise record"
    }
    if {[llength $missing] > 0} {
        error "noise_chop: chopped devices missing from the noise record: [join $missing {, }]"
    }
    return $found
}

# Power at the frequency f of the sweep, which must hold it
proc noise_chop::at {frequency values f} {
    foreach point $frequency value $values {
        if {abs($point / $f - 1.0) < 1e-3} {
            return $value
        }
    }
    error "noise_chop: the sweep has no point at $f Hz"
}

# Points of the sweep inside [low, high]
proc noise_chop::band {frequency values low high} {
    set kept {}
    set result {}
    foreach f $frequency value $values {
        if {$f >= $low * (1.0 - 1e-3) && $f <= $high * (1.0 + 1e-3)} {
            lappend kept $f
            lappend result $value
        }
    }
    list $kept $result
}

# Figures of one phase from its sweep
proc noise_chop::phase {values} {
    variable spot
    variable fit_low
    variable fit_high
    variable fit_tolerance
    variable flatness
    variable agreement
    set frequency [dict get $values __scale]
    set input [dict get $values inoise_spectrum]
    set output [dict get $values onoise_spectrum]
    set gain {}
    foreach f $frequency in $input out $output {
        if {$in <= 0.0 || $out <= 0.0} {
            error "noise_chop: zero noise density at $f Hz"
        }
        lappend gain [expr {$out / $in}]
    }

    # check that the gain is flat up to the top of the fit
    foreach f $frequency g $gain {
        if {$f <= $fit_high * (1.0 + 1e-3) && abs($g / [lindex $gain 0] - 1.0) > $flatness} {
            error [format "noise_chop: the gain at %g Hz is %.4g, off its low-frequency %.4g by more than %g %%" \
                $f $g [lindex $gain 0] [expr {100.0 * $flatness}]]
        }
    }

    # check that the devices add up
    set totals [noise::devices $values]
    set squares [lrepeat [llength $frequency] 0.0]
    dict for {device densities} $totals {
        set squares [lmap sum $squares density $densities {expr {$sum + $density * $density}}]
    }
    foreach f $frequency sum $squares out $output {
        if {abs(sqrt($sum) / $out - 1.0) > $agreement} {
            error [format "noise_chop: device totals of %.4g V/rtHz at %g Hz do not add up to %.4g" \
                [expr {sqrt($sum)}] $f $out]
        }
    }

    # fit each chopped device and take its 1/f part out
    set estimate [lmap out $output {expr {$out * $out}}]
    set exact $estimate
    set removed 0.0
    set flicker 0.0
    set chopped_power 0.0
    foreach device [noise_chop::chopped_devices $totals] {
        set power [lmap density [dict get $totals $device] {expr {$density * $density}}]
        lassign [noise_chop::band $frequency $power $fit_low $fit_high] fit_frequency fit_power
        lassign [noise_chop::fit $fit_frequency $fit_power] a b
        if {$a <= 0.0 || $b < 0.0} {
            error [format "noise_chop: %s fits as %.4g + %.4g/f, which is no white plus 1/f" $device $a $b]
        }
        set worst [noise_chop::misfit $fit_frequency $fit_power $a $b]
        if {$worst > $fit_tolerance} {
            error [format "noise_chop: %s departs from its white plus 1/f fit by %.1f %%" $device [expr {100.0 * $worst}]]
        }
        set estimate [lmap sum $estimate p $power {expr {$sum - $p + $a}}]
        set removed [expr {$removed + [noise_chop::at $frequency $power $spot] - $a}]
        set chopped_power [expr {$chopped_power + [noise_chop::at $frequency $power $spot]}]

        # the model's own flicker sources, for comparison
        set partial [lrepeat [llength $frequency] 0.0]
        dict for {name densities} $values {
            if {$name eq "onoise_${device}_flicker"} {
                set partial [lmap sum $partial density $densities {expr {$sum + $density * $density}}]
            }
        }
        set exact [lmap sum $exact p $partial {expr {$sum - $p}}]
        set flicker [expr {$flicker + [noise_chop::at $frequency $partial $spot]}]
    }

    # refer to the input
    set density [lmap sum $estimate g $gain {expr {sqrt($sum) / $g}}]
    set exact_density [lmap sum $exact g $gain {expr {sqrt(max($sum, 0.0)) / $g}}]
    set total [expr {[noise_chop::at $frequency $output $spot] ** 2}]
    lassign [noise_chop::band $frequency $input $fit_low $fit_high] fit_frequency fit_input
    lassign [noise_chop::fit $fit_frequency [lmap d $fit_input {expr {$d * $d}}]] floor
    lassign [noise_chop::band $frequency $density $lfnoise::low $lfnoise::high] lf_frequency lf_density
    lassign [noise_chop::band $frequency $exact_density $lfnoise::low $lfnoise::high] - lf_exact
    dict create \
        en_1k [noise_chop::at $frequency $density $spot] \
        en_1k_exact [noise_chop::at $frequency $exact_density $spot] \
        total_1k [noise_chop::at $frequency $input $spot] \
        floor [expr {sqrt(max($floor, 0.0))}] \
        lf_rms [lfnoise::integrate $lf_frequency $lf_density $lfnoise::low $lfnoise::high] \
        lf_rms_exact [lfnoise::integrate $lf_frequency $lf_exact $lfnoise::low $lfnoise::high] \
        removed_share [expr {$removed / $total}] \
        chopped_share [expr {$chopped_power / $total}] \
        fit_to_model [expr {$flicker > 0.0 ? $removed / $flicker : 0.0}]
}

# Supply current of each phase inside the corner's window, and the phase
# lines parked as named: p1 above p2 in phase 1, below it in phase 2
proc noise_chop::bias {path} {
    variable phases
    set params [wrdata::params $path]
    lassign [window::current] low high
    foreach phase $phases sign {1 -1} {
        foreach key [list idd_$phase drive_$phase] {
            if {![dict exists $params $key]} {
                error "noise_chop: $path has no $key"
            }
        }
        set drive [dict get $params drive_$phase]
        if {$sign * $drive < 1.0} {
            error [format "noise_chop: p1 - p2 is %.3g V in phase %s, so the phase is not parked as named" $drive $phase]
        }
        set idd [dict get $params idd_$phase]
        puts [format "idd_%s_ua = %.4g" $phase [expr {$idd * 1e6}]]
        if {$idd < $low || $idd > $high} {
            error [format "noise_chop: supply current %.4g uA in %s is outside its window, so the bias is dead" \
                [expr {$idd * 1e6}] $phase]
        }
    }
}

proc noise_chop::main {dir} {
    variable phases
    variable fit_low
    variable fit_high
    puts "chopped noise estimate from .noise in each parked phase, bridge resistance noiseless"
    puts [format "  each chopped pair and mirror device fitted as white plus 1/f from %g to %g Hz, its 1/f part taken out" \
        $fit_low $fit_high]
    puts "  every other device keeps its whole spectrum; the switches' thermal noise stays in"
    noise_chop::bias [file join $dir noise_chop.par]
    set crest $lfnoise::crest
    set worst_en 0.0
    set worst_pp 0.0
    foreach phase $phases {
        puts "reading phase $phase"
        set figures [noise_chop::phase [noise_chop::load [file join $dir noise_$phase.raw]]]
        dict with figures {}
        set worst_en [expr {max($worst_en, $en_1k)}]
        set worst_pp [expr {max($worst_pp, $crest * $lf_rms)}]
        puts [format "en_1k_%s_nv = %.4g" $phase [expr {$en_1k * 1e9}]]
        puts [format "en_total_1k_%s_nv = %.4g" $phase [expr {$total_1k * 1e9}]]
        puts [format "white_%s_nv = %.4g" $phase [expr {$floor * 1e9}]]
        puts [format "lf_rms_%s_uv = %.4g" $phase [expr {$lf_rms * 1e6}]]
        puts [format "lf_pp_%s_uv = %.4g" $phase [expr {$crest * $lf_rms * 1e6}]]
        puts [format "chopped_share_1k_%s_pct = %.4g" $phase [expr {100.0 * $chopped_share}]]
        puts [format "removed_share_1k_%s_pct = %.4g" $phase [expr {100.0 * $removed_share}]]
        puts [format "en_1k_model_%s_nv = %.4g" $phase [expr {$en_1k_exact * 1e9}]]
        puts [format "lf_pp_model_%s_uv = %.4g" $phase [expr {$crest * $lf_rms_exact * 1e6}]]
        puts [format "fit_to_model_%s = %.4g" $phase $fit_to_model]
    }
    puts [format "en_1k_nv = %.4g" [expr {$worst_en * 1e9}]]
    puts [format "lf_pp_uv = %.4g" [expr {$worst_pp * 1e6}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {noise_chop::main [wrdata::rundir $argv]} message]} {
        puts stderr $message
        exit 1
    }
}
