# long records of the Verilog-A model

source [file join [file dirname [info script]] model.tcl]
source [file join [file dirname [info script]] records.tcl]

namespace eval long {
    variable osdi [file join $model::root build model pace_bridge.osdi]
    variable corners {tt ss_cold ff_hot}
    variable supply {tt 3.3 ss_cold 3.0 ff_hot 3.6}
}

# Run folders of one bench, keyed by corner, common mode and sample
proc long::runs {dir bench} {
    set result [dict create]
    foreach folder [glob -nocomplain -directory [file join $dir spec $bench] -type d *] {
        set name [file tail $folder]
        if {![regexp {^([a-z_]+?)_vcm_([0-9.]+)((?:_[a-z]+_[0-9.]+)*?)(?:_sample_([0-9]+))?$} $name - corner vcm other sample]} {
            error "records: unexpected run folder $folder"
        }

        # Keep only the runs at the corner's own supply. A row's own settings, such
        # as gain_ff_low's vdd of 3.0 V, add runs that no record here reads.
        if {$other eq ""} {
            dict set result [list $corner $vcm [expr {$sample eq "" ? 0 : $sample}]] $folder
        }
    }
    if {[dict size $result] == 0} {
        error "records: no $bench runs under $dir"
    }
    return $result
}

# The one run folder of a corner and common mode, failing when absent
proc long::run {runs corner vcm {sample 0}} {
    set key [list $corner $vcm $sample]
    if {![dict exists $runs $key]} {
        error "records: no run at $corner, vcm $vcm, sample $sample"
    }
    dict get $runs $key
}

# Run a model deck beside a run's model card, in a folder of its own
proc long::simulate {run work name vcm common_mode control} {
    variable osdi
    variable supply
    if {![file readable $osdi]} {
        error "records: $osdi is missing; build it with make model"
    }
    if {![file readable [file join $run model.card]]} {
        error "records: $run holds no model.card"
    }
    if {![regexp {^(.+?)_vcm_} [file tail $run] - corner] || ![dict exists $supply $corner]} {
        error "records: no corner in the run folder name $run"
    }
    file mkdir $work
    file copy -force [file join $run model.card] [file join $work model.card]
    model::write [file join $work $name.sp] "* pace_bridge model record\n[model::circuit [dict get $supply $corner] $vcm $common_mode]\n[model::control $osdi]$control\n.endc\n.end\n"
    set here [pwd]
    cd $work
    try {
        model::ngspice $work $name.sp
    } finally {
        cd $here
    }
}

# Error from the best straight line, in uV at the input, of out against vdiff
proc long::line_error {vdiff out} {
    lassign [model::polyfit $vdiff $out 1] offset slope
    set errors {}
    foreach x $vdiff y $out {
        lappend errors [expr {1e6 * ($y - $offset - $slope * $x) / $slope}]
    }
    list $slope $errors
}

# Gain linearity over +-10 mV: the model in 0.05 mV steps, the transistors in 1 mV steps
proc long::linearity {dir data} {
    variable corners
    set models [long::runs [file join $dir nominal] model]
    set gains [long::runs [file join $dir gain] gain]
    set summary {}
    foreach corner $corners {
        set run [long::run $models $corner 1.0]
        set work [file join $dir work linearity_$corner]
        long::simulate $run $work linearity 1.0 "" {dc vdp -5m 5m 0.025m
let vdiff = v(bp) - v(bn)
let out = v(out)
wrdata linearity.dat vdiff out}
        set record [wrdata::load [file join $work linearity.dat]]
        lassign [long::line_error [wrdata::vector $record vdiff] [wrdata::vector $record out]] slope errors
        set rows [lmap x [wrdata::vector $record vdiff] e $errors {list [expr {1e3 * $x}] $e}]
        records::write [file join $data linearity_model_$corner.dat] {vdiff_mv error_uv} $rows

        set transistor [wrdata::load [file join [long::run $gains $corner 1.0] gain_dc.dat]]
        lassign [long::line_error [wrdata::vector $transistor vdiff] [wrdata::vector $transistor out]] tslope terrors
        set rows [lmap x [wrdata::vector $transistor vdiff] e $terrors {list [expr {1e3 * $x}] $e}]
        records::write [file join $data linearity_transistor_$corner.dat] {vdiff_mv error_uv} $rows

        set peak [tcl::mathfunc::max {*}[lmap e $errors {expr {abs($e)}}]]
        set tpeak [tcl::mathfunc::max {*}[lmap e $terrors {expr {abs($e)}}]]
        lappend summary [list $corner $slope $peak $tslope $tpeak]
        puts [format "linearity %s: model gain %.5g, peak error %.3g uV at the input; transistors gain %.5g, peak error %.3g uV" \
            $corner $slope $peak $tslope $tpeak]
    }
    records::write [file join $data linearity_table.dat] {corner model_gain model_peak_uv transistor_gain transistor_peak_uv} \
        [lmap row $summary {lreplace $row 0 0 [lsearch $corners [lindex $row 0]]}]
}

# 50 Hz common mode swept from 0.7 to 1.3 V on each mismatch sample's model
proc long::common_mode {dir data} {
    set models [long::runs [file join $dir samples] model]
    set bins {}
    for {set step 0} {$step <= 12} {incr step} {
        lappend bins [expr {0.7 + 0.05 * $step}]
    }
    set curves [dict create]
    foreach key [lsort [dict keys $models]] {
        lassign $key corner vcm sample
        if {$vcm != 1.0 || $sample == 0} continue
        set work [file join $dir work common_mode_$sample]
        long::simulate [dict get $models $key] $work common_mode 1.0 "dc 1.0 sin(1.0 0.3 50)" {op
let rest = v(out)
wrdata rest.dat rest
tran 20u 60m
let cm = v(cm)
let out = v(out)
wrdata common_mode.dat cm out}
        set rest [model::point [wrdata::load [file join $work rest.dat]] rest]
        set record [wrdata::load [file join $work common_mode.dat]]
        set time [wrdata::vector $record [dict get $record __scale]]
        set cm [wrdata::vector $record cm]
        set out [wrdata::vector $record out]

        # falling half of the third cycle, read at each bin
        set falling_cm {}
        set falling_out {}
        foreach t $time c $cm o $out {
            if {$t >= 0.045 && $t <= 0.055} {
                lappend falling_cm $c
                lappend falling_out $o
            }
        }
        foreach bin $bins {
            set best 0
            set distance inf
            set index 0
            foreach c $falling_cm {
                if {abs($c - $bin) < $distance} {
                    set distance [expr {abs($c - $bin)}]
                    set best $index
                }
                incr index
            }
            if {$distance > 0.005} {
                error "records: the common-mode record misses $bin V"
            }
            dict lappend curves $bin [expr {1e6 * ([lindex $falling_out $best] - $rest) / 100.0}]
        }
    }
    if {[dict size $curves] == 0} {
        error "records: no sampled model runs at vcm 1.0"
    }
    set rows {}
    foreach bin $bins {
        lassign [records::band [dict get $curves $bin]] mean sigma low high
        lappend rows [list $bin $mean $sigma $low $high]
        puts [format "common mode %.2f V: input-referred error %.3g +- %.3g uV (3 sigma)" $bin $mean [expr {3 * $sigma}]]
    }
    records::write [file join $data common_mode_model.dat] {vcm_v mean_uv sigma_uv low_uv high_uv} $rows
}

# CMRR from 1 Hz to 100 kHz on each mismatch sample's model, at both common-mode ends
proc long::frequency {dir data} {
    set models [long::runs [file join $dir samples] model]
    foreach end {0.7 1.3} {
        set figures [dict create]
        foreach key [lsort [dict keys $models]] {
            lassign $key corner vcm sample
            if {$vcm != $end || $sample == 0} continue
            set work [file join $dir work frequency_${end}_$sample]
            long::simulate [dict get $models $key] $work frequency $end "" {ac dec 10 1 100k
let adm = v(out) / (v(bp) - v(bn))
alter @vdp[acmag] = 0
alter @vcm[acmag] = 1
ac dec 10 1 100k
let acm = v(out) / v(cm)
let adm = ac1.adm
wrdata frequency.dat adm acm}
            set record [wrdata::load [file join $work frequency.dat]]
            foreach f [wrdata::vector $record [dict get $record __scale]] adm [wrdata::vector $record adm] acm [wrdata::vector $record acm] {
                dict lappend figures [format %.6g $f] [cmrr::signed_uvv $adm $acm]
            }
        }
        if {[dict size $figures] == 0} {
            error "records: no sampled model runs at vcm $end"
        }
        set rows {}
        foreach f [lsort -real [dict keys $figures]] {
            lappend rows [list $f {*}[records::band [dict get $figures $f]]]
        }
        records::write [file join $data cmrr_model_vcm_$end.dat] {frequency_hz mean_uvv sigma_uvv low_uvv high_uvv worst_uvv} $rows
        foreach row $rows {
            lassign $row f mean sigma low high worst
            if {$f in {1 10 50.1187 100 1000 10000 100000}} {
                puts [format "cmrr vcm %s, %g Hz: model %.4g uV/V (worse of mean +- 3 sigma)" $end $f $worst]
            }
        }
    }
}

# Figures that a command run printed as "name = value"
proc long::printed {folder} {
    set text [wrdata::slurp [file join $folder command.log] records]
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line - name value]} {
            if {![wrdata::number $value]} {
                error "records: $folder printed $name = $value"
            }
            dict set result $name $value
        }
    }
    return $result
}

# Gain farthest from the nominal 100 V/V
proc long::worse_gain {gains} {
    if {[llength $gains] == 0} {
        error "records: no gain to choose from"
    }
    set worst [lindex $gains 0]
    foreach gain $gains {
        if {abs($gain - 100.0) > abs($worst - 100.0)} {
            set worst $gain
        }
    }
    return $worst
}

# Model gain and bandwidth at each corner, the worse of both common-mode ends as the
# transistor rows take them, and the model offset over the tt samples
proc long::compare {dir data} {
    variable corners
    set nominal [long::runs [file join $dir nominal] model]
    set rows {}
    foreach corner $corners {
        set gains {}
        set bandwidths {}
        foreach vcm {0.7 1.3} {
            set figures [long::printed [long::run $nominal $corner $vcm]]
            lappend gains [dict get $figures gain]
            lappend bandwidths [dict get $figures bw_khz]
        }
        set gain [long::worse_gain $gains]
        set bandwidth [tcl::mathfunc::min {*}$bandwidths]
        lappend rows [list [lsearch $corners $corner] $gain $bandwidth]
        puts [format "model %s: gain %.5g V/V, bandwidth %.4g kHz (nominal, worse of vcm 0.7 and 1.3 V)" $corner $gain $bandwidth]
    }
    records::write [file join $data model_compare.dat] {corner gain bw_khz} $rows

    set samples [long::runs [file join $dir samples] model]
    set offsets {}
    dict for {key folder} $samples {
        lassign $key corner vcm sample
        if {$corner eq "tt" && $vcm == 1.0 && $sample > 0} {
            lappend offsets [dict get [long::printed $folder] vos_mv]
        }
    }
    puts [format "model tt offset over %d samples at vcm 1.0 V: %.4g mV (worse of mean +- 3 sigma)" \
        [llength $offsets] [lindex [records::band $offsets] end]]
}

proc long::main {argv} {
    if {[llength $argv] != 3} {
        error "usage: tclsh scripts/model_records.tcl linearity|common_mode|frequency|compare RUNS DATA"
    }
    lassign $argv record dir data
    file mkdir $data
    switch -- $record {
        linearity { long::linearity $dir $data }
        common_mode { long::common_mode $dir $data }
        frequency { long::frequency $dir $data }
        compare { long::compare $dir $data }
        default { error "records: unknown record $record" }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {long::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
