# datasheet plots from the record data

namespace eval plots {
    variable here [file dirname [file normalize [info script]]]

    # Each plot names the columns that every curve needs, the columns that a band
    # needs on top, and its curves as {file title ?band?}. A bare file name is looked
    # up in the data folder and any other path is taken from the project's root, so a
    # curve from another record is added with one line. gnuplot runs style.gp before
    # the plot's own script in this folder.
    variable plots {
        bode {
            columns {frequency_hz gain_db phase_deg}
            curves {
                {bode_tt.dat tt}
                {bode_ss_cold.dat ss_cold}
                {bode_ff_hot.dat ff_hot}
            }
        }
        cmrr_frequency {
            columns {frequency_hz worst_uvv}
            curves {
                {cmrr_sweep_vcm_0.7.dat {transistors, vcm 0.7 V}}
                {cmrr_sweep_vcm_1.3.dat {transistors, vcm 1.3 V}}
                {cmrr_model_vcm_0.7.dat {model, vcm 0.7 V}}
                {cmrr_model_vcm_1.3.dat {model, vcm 1.3 V}}
            }
        }
        linearity {
            columns {vdiff_mv error_uv}
            curves {
                {linearity_model_tt.dat {model, tt}}
                {linearity_model_ss_cold.dat {model, ss_cold}}
                {linearity_model_ff_hot.dat {model, ff_hot}}
                {linearity_transistor_tt.dat {transistors, tt}}
                {linearity_transistor_ss_cold.dat {transistors, ss_cold}}
                {linearity_transistor_ff_hot.dat {transistors, ff_hot}}
            }
        }
        common_mode {
            columns {vcm_v mean_uv}
            band {low_uv high_uv}
            curves {
                {common_mode_model.dat {model, tt, 30 samples} band}
            }
        }
        cmrr_vcm {
            columns {vcm_v mean_uvv}
            band {low_uvv high_uvv}
            curves {
                {cmrr_50hz_vcm.dat {tt, 30 samples} band}
            }
        }
        psrr {
            columns {frequency_hz mean_uvv sigma_uvv worst_uvv}
            band {low_uvv high_uvv}
            curves {
                {psrr_tt.dat {tt, with the band of mean ± 3σ} band}
                {psrr_ss_cold.dat ss_cold}
                {psrr_ff_hot.dat ff_hot}
            }
        }
        noise {
            columns {frequency_hz en_nv}
            curves {
                {noise_tt.dat tt}
                {noise_ss_cold.dat ss_cold}
                {noise_ff_hot.dat ff_hot}
            }
        }
        startup {
            columns {time_us out_v idd_ua}
            curves {
                {startup_tt.dat tt}
                {startup_ss_cold.dat ss_cold}
                {startup_ff_hot.dat ff_hot}
            }
        }
        recovery {
            columns {time_us out_v error_mv band_mv}
            curves {
                {recovery_positive_tt.dat {from +30 mV}}
                {recovery_negative_tt.dat {from -30 mV}}
            }
        }
    }
}

# Path of a curve's file
proc plots::path {data name} {
    if {[file tail $name] eq $name} {
        return [file join $data $name]
    }
    return $name
}

# Fail unless the file has a header with the columns and two numeric rows or more
proc plots::check {path columns} {
    if {![file readable $path]} {
        error "plots: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [lindex $lines 0]
    foreach column $columns {
        if {$column ni $header} {
            error "plots: $path has no column $column (header: $header)"
        }
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != [llength $header]} {
            error "plots: $path line $row has [llength $line] fields, expected [llength $header]"
        }
        foreach field $line {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
                error "plots: $path line $row field '$field' is not a number"
            }
        }
    }
    if {$row < 3} {
        error "plots: $path holds fewer than two rows"
    }
}

# Variables that the gnuplot script reads
proc plots::variables {data spec output} {
    set columns [dict get $spec columns]
    set band [expr {[dict exists $spec band] ? [dict get $spec band] : {}}]
    set files {}
    set titles {}
    set bands {}
    set index 0
    foreach curve [dict get $spec curves] {
        incr index
        lassign $curve name title kind
        set path [plots::path $data $name]
        if {[string first " " $path] >= 0} {
            error "plots: the path '$path' holds a space"
        }
        if {[regexp {['"]} $path$title]} {
            error "plots: '$path' or its title '$title' holds a quote"
        }
        if {$kind eq "band"} {
            plots::check $path [concat $columns $band]
            lappend bands $index
        } elseif {$kind eq ""} {
            plots::check $path $columns
        } else {
            error "plots: curve kind '$kind' of $path is neither band nor empty"
        }
        lappend files $path
        lappend titles '$title'
    }
    format {curves = "%s"; titles = "%s"; bands = "%s"; output = "%s"} \
        [join $files " "] [join $titles " "] [join $bands " "] $output
}

# Draw one plot, failing on any gnuplot message
proc plots::draw {name data folder} {
    variable plots
    variable here
    if {![dict exists $plots $name]} {
        error "plots: no plot named '$name' (have: [dict keys $plots])"
    }
    set script [file join $here $name.gp]
    set output [file join $folder $name.png]
    file delete $output
    set settings [plots::variables $data [dict get $plots $name] $output]
    if {[catch {exec gnuplot -e $settings [file join $here style.gp] $script 2>@1} message] || $message ne ""} {
        error "plots: gnuplot $script failed: $message"
    }
    if {![file exists $output] || [file size $output] == 0} {
        error "plots: gnuplot wrote no $output"
    }
    puts [format "plots: %s (%.0f kB)" $output [expr {[file size $output] / 1024.0}]]
}

proc plots::main {data folder names} {
    variable plots
    file mkdir $folder
    if {[llength $names] == 0} {
        set names [dict keys $plots]
    }
    foreach name $names {
        plots::draw $name $data $folder
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh scripts/plots/plots.tcl DATA_FOLDER PICTURE_FOLDER ?PLOT ...?"
        exit 1
    }
    if {[catch {plots::main [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]} message]} {
        puts stderr $message
        exit 1
    }
}
